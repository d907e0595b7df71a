cd /work/main/build/signoff/gislatch.sim.snm/spec/snm/fs_hot_vdd_0.76_sample_2 && stdbuf -oL ngspice -b /work/main/build/signoff/gislatch.sim.snm/spec/snm/fs_hot_vdd_0.76_sample_2/run.sp
