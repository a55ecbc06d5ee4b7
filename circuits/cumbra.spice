* Cumbra analog top

.subckt cumbra vin vrefp vrefn vcm clk en rst_int rst_cmp q vdd vss

* logic inputs through the IP's own inverters
Xienb en pd vdd vss inv
Xirib rst_int rstb vdd vss inv
Xiri rstb rst vdd vss inv
Xicb rst_cmp rst_cmpb vdd vss inv
Xic rst_cmpb rst_cmp_i vdd vss inv

Xbias ib1 ib2 en vdd vss bias

Xclk clk en p1 p1b p1d p1db p2 p2b p2d p2db pc vdd vss clkgen

Xint1 vin vcm vrefp vrefn q x1 p1 p1b p1d p1db p2 p2b p2d p2db rst rstb ib1 pd vdd vss integrator1
Xint2 x1 vcm vrefp vrefn q x2 p1 p1b p1d p1db p2 p2b p2d p2db rst rstb ib2 pd vdd vss integrator2

Xcmp x2 vcm pc rst_cmp_i q qb vdd vss comparator

* estimated wire loads of the long lines
Cwp1 p1 vss 20f
Cwp1b p1b vss 20f
Cwp1d p1d vss 20f
Cwp1db p1db vss 20f
Cwp2 p2 vss 20f
Cwp2b p2b vss 20f
Cwp2d p2d vss 20f
Cwp2db p2db vss 20f
Cwq q vss 15f
Cwx1 x1 vss 15f
Cwx2 x2 vss 15f
.ends
