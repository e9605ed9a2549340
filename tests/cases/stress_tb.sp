stress probe check
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include stress_cells.sp

vdd vdd 0 1.8
vin in 0 0.9
vclk clk 0 pulse(0 1.8 2n 1n 1n 4n 10n)
vboost boost 0 pulse(0 2.3 1n 0.5n 0.5n 8n 20n)
x1 in out clk boost vdd stage

.control
set num_threads=1
save v(out)
.include stress_save.ctl
tran 20p 40n
.include stress_probes.ctl
.endc
.end
