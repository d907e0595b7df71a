cd /work/main/build/signoff/gislatch.sim.bitcell_vt/spec/bitcell_vt/ff_hot && stdbuf -oL ngspice -b /work/main/build/signoff/gislatch.sim.bitcell_vt/spec/bitcell_vt/ff_hot/run.sp
