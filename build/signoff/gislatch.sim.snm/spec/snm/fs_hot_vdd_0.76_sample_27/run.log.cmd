cd /work/main/build/signoff/gislatch.sim.snm/spec/snm/fs_hot_vdd_0.76_sample_27 && stdbuf -oL ngspice -b /work/main/build/signoff/gislatch.sim.snm/spec/snm/fs_hot_vdd_0.76_sample_27/run.sp
