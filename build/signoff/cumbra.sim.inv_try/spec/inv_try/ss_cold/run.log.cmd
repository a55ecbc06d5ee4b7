cd /work/main/build/signoff/cumbra.sim.inv_try/spec/inv_try/ss_cold && stdbuf -oL ngspice -b /work/main/build/signoff/cumbra.sim.inv_try/spec/inv_try/ss_cold/run.sp
