bampipe whole core, coherent -1 dBFS sine near Nyquist
* 15 cycles in 32 samples at 10 MS/s: 4.6875 MHz. Peak 0.8 V * 10^(-1/20) = 0.7130 V differential.
.param tco=1n
.include $ROOT/cells/bampipe_core.spice
.include $ROOT/benches/hookup.spice

* STIMULUS
vinp_src inp_src 0 sin(0.9 0.35650 4.6875meg 0 0 17)
vinn_src inn_src 0 sin(0.9 -0.35650 4.6875meg 0 0 17)
vrstn_src rstn_src 0 pwl(0 0 40n 0 40.1n {vdd})
vpd_src pd_src 0 0

.save i(vdd)
.options klu trtol=1
.tran 0.5n 4930n
.control
run
meas tran idd avg i(vdd) from=1601.05n to=4801.05n
print idd
.endc
.end
