bias power-up with pd already low

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../netlist/bias.spice
.param vdd=1.8
.temp 27
.param ramp=10u

* supply and the pd driver come up together
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vpd pdsource 0 0
rpd pdsource pdin 50
xpdbuf pdin 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

xbias vdd 0 pd iref bias

* dac input diode, several mirror gates and its wire
vsense iref diode 0
xload diode diode 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire iref 0 100f

.control
set num_threads=1
option method=trap
foreach rise 100n 10u
  alterparam ramp = $rise
  reset
  tran 1n 14u
  meas tran ion avg i(vsense) from=13u to=13.9u
  let target = 0.9*ion
  meas tran tup when i(vsense)=target rise=1
  let iref_ua = ion*1e6
  let after_ramp_ns = (tup - $rise)*1e9
  echo "supply ramp $rise"
  print iref_ua after_ramp_ns
  destroy all
end
.endc
.end
