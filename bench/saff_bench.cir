saff aperture, clock-to-q and power

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../netlist/saff.spice
.param vdd=1.8
.temp 27
.param early=0 late=0

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* reference through 50 ohm and a kit buffer
vref refsource 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rref refsource refin 50
xrefbuf refin 0 0 vlogic vlogic clk sky130_fd_sc_hd__buf_2

* divided clock: early, tested after q=1, late, tested after q=0
vdiv divsource 0 pwl(0 0 1n 0 1.1n {vdd} 12n {vdd} 12.1n 0
+ {25n+early} 0 {25.1n+early} {vdd} 34n {vdd} 34.1n 0
+ {65n+late} 0 {65.1n+late} {vdd} 74n {vdd} 74.1n 0)
rdiv divsource divin 50
xdivbuf divin 0 0 vlogic vlogic d sky130_fd_sc_hd__buf_2
xcounterload d 0 0 vlogic vlogic counter sky130_fd_sc_hd__buf_2

xsaff vdd 0 clk d q saff

* logic input
xqload q 0 0 vlogic vlogic early sky130_fd_sc_hd__buf_2

* the sr latch has a metastable operating point, so start it at q=0
.nodeset v(xsaff.qlatch)=0 v(xsaff.qblatch)={vdd}

.csparam vdd={vdd}
.save v(clk) v(d) v(q) i(vdd)

.control
set num_threads=1
option method=trap
let h = 0.5*vdd
set half = "$&h"

* bisect the source skew for the aperture centre after each decision
set low1 = -150e-12
set high1 = 150e-12
set low0 = -150e-12
set high0 = 150e-12
repeat 16
  let m1 = 0.5*($low1 + $high1)
  let m0 = 0.5*($low0 + $high0)
  set middle1 = "$&m1"
  set middle0 = "$&m0"
  alterparam early = $middle1
  alterparam late = $middle0
  reset

  * a source breakpoint can land a fraction of a femtosecond from a step and abort the
  * transient, so an aborted run is repeated once with another maximum step
  tran 1p 85n 0 5p
  if time[length(time)-1] lt 84.9e-9
    tran 1p 85n 0 4.7p
  end
  if time[length(time)-1] lt 84.9e-9
    echo "error: transient aborted"
    quit 1
  end
  meas tran q2 find v(q) at=44n
  meas tran q4 find v(q) at=84n
  if q2 gt $half
    set low1 = $middle1
  else
    set high1 = $middle1
  end
  if q4 gt $half
    set low0 = $middle0
  else
    set high0 = $middle0
  end
  destroy all
end
let c1 = 0.5*($low1 + $high1)
let c0 = 0.5*($low0 + $high0)
set centre1 = "$&c1"
set centre0 = "$&c0"
alterparam early = $centre1
alterparam late = $centre0
reset
tran 1p 85n 0 5p
if time[length(time)-1] lt 84.9e-9
  tran 1p 85n 0 4.7p
end
if time[length(time)-1] lt 84.9e-9
  echo "error: transient aborted"
  quit 1
end
meas tran clk2 when v(clk)=$half rise=2
meas tran div2 when v(d)=$half rise=2
meas tran clk4 when v(clk)=$half rise=4
meas tran div4 when v(d)=$half rise=3
let aperture_after1_ps = (div2-clk2)*1e12
let aperture_after0_ps = (div4-clk4)*1e12
let aperture_ps = 0.5*(aperture_after1_ps + aperture_after0_ps)
let hysteresis_ps = aperture_after1_ps - aperture_after0_ps
print aperture_after1_ps aperture_after0_ps aperture_ps hysteresis_ps
destroy all

* clock-to-q at a given distance from the centre, falling after q=1 and rising after q=0
foreach offset 0.1e-12 1e-12 10e-12 50e-12 200e-12
  let s1 = $centre1 + $offset
  let s0 = $centre0 - $offset
  set skew1 = "$&s1"
  set skew0 = "$&s0"
  alterparam early = $skew1
  alterparam late = $skew0
  reset
  tran 1p 85n 0 5p
  if time[length(time)-1] lt 84.9e-9
    tran 1p 85n 0 4.7p
  end
  if time[length(time)-1] lt 84.9e-9
    echo "error: transient aborted"
    quit 1
  end
  meas tran clk2 when v(clk)=$half rise=2
  meas tran clk4 when v(clk)=$half rise=4
  meas tran q2 find v(q) at=44n
  meas tran q4 find v(q) at=84n
  meas tran supply avg i(vdd) from=5n to=85n
  let offset_ps = $offset*1e12
  let power_uw = -supply*vdd*1e6
  let correct = (q2 lt $half) and (q4 gt $half)
  meas tran qfall when v(q)=$half fall=1 from=25n
  meas tran qrise when v(q)=$half rise=1 from=65n
  let fall_delay_ps = (qfall-clk2)*1e12
  let rise_delay_ps = (qrise-clk4)*1e12
  print offset_ps correct fall_delay_ps rise_delay_ps power_uw
  destroy all
end
.endc
.end
