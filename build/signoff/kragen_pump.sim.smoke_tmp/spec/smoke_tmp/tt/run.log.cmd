cd /work/main/build/signoff/kragen_pump.sim.smoke_tmp/spec/smoke_tmp/tt && stdbuf -oL ngspice -b /work/main/build/signoff/kragen_pump.sim.smoke_tmp/spec/smoke_tmp/tt/run.sp
