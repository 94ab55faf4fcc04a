bias start-up and current

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../netlist/bias.spice
.param vdd=1.8
.temp 27

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* power-down from a kit buffer
vpd pdsource 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0 3u 0 3.0002u {vdd} 4u {vdd} 4.0002u 0)
rpd pdsource pdin 50
xpdbuf pdin 0 0 vlogic vlogic pd sky130_fd_sc_hd__buf_2

xbias vdd 0 pd iref bias

* dac input diode, several mirror gates and its wire
vsense iref diode 0
xload diode diode 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire iref 0 100f

.csparam vdd={vdd}

.control
set num_threads=1
option method=trap
tran 1n 6u
meas tran ioff avg i(vsense) from=0.5u to=0.95u
meas tran ion avg i(vsense) from=2.7u to=2.95u
meas tran idd avg i(vdd) from=2.7u to=2.95u
meas tran ion2 avg i(vsense) from=5.7u to=5.95u
let target = 0.9*ion
let half = 0.5*vdd
meas tran tpd1 when v(pd)=half fall=1
meas tran ton1 when i(vsense)=target rise=1 from=1u
meas tran tpd2 when v(pd)=half fall=2
meas tran ton2 when i(vsense)=target rise=1 from=4u
let iref_ua = ion*1e6
let iref2_ua = ion2*1e6
let ioff_na = ioff*1e9
let supply_ua = -idd*1e6
let start1_ns = (ton1-tpd1)*1e9
let start2_ns = (ton2-tpd2)*1e9
print iref_ua iref2_ua ioff_na supply_ua start1_ns start2_ns
.endc
.end
