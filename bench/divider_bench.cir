divider ratios, duty, release count and power

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../netlist/divider.spice
.include ../netlist/saff.spice
.param vdd=1.8
.temp 27
.param fclk=1.5e9 ratio=16 release=3.13n
.param period={1/fclk}

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* out0 stand-in: a kit buffer with the phase load
vclock clocksource 0 pulse(0 {vdd} 1n 40p 40p {0.5/fclk-40p} {1/fclk})
rclock clocksource clockin 50
xclockbuf clockin 0 0 vlogic vlogic out0 sky130_fd_sc_hd__buf_8
cphase out0 0 100f
vsense out0 clk 0

* ratio levels from kit cells
vr0 r0source 0 {vdd*(ratio - 2*floor(ratio/2))}
vr1 r1source 0 {vdd*(floor(ratio/2) - 2*floor(ratio/4))}
vr2 r2source 0 {vdd*(floor(ratio/4) - 2*floor(ratio/8))}
vr3 r3source 0 {vdd*(floor(ratio/8) - 2*floor(ratio/16))}
vr4 r4source 0 {vdd*floor(ratio/16)}
xr0 r0source 0 0 vlogic vlogic ratio0 sky130_fd_sc_hd__buf_2
xr1 r1source 0 0 vlogic vlogic ratio1 sky130_fd_sc_hd__buf_2
xr2 r2source 0 0 vlogic vlogic ratio2 sky130_fd_sc_hd__buf_2
xr3 r3source 0 0 vlogic vlogic ratio3 sky130_fd_sc_hd__buf_2
xr4 r4source 0 0 vlogic vlogic ratio4 sky130_fd_sc_hd__buf_2

* reset from a kit buffer, falling at an arbitrary phase of the clock
vrst rstsource 0 pwl(0 {vdd} {release} {vdd} {release+50p} 0)
rrst rstsource rstin 50
xrstbuf rstin 0 0 vlogic vlogic rst sky130_fd_sc_hd__buf_2

xdivider vdd 0 clk ratio0 ratio1 ratio2 ratio3 ratio4 rst div divider

* detector input, logic counter input and their wiring
vrefoff refoff 0 0
xrefbuf refoff 0 0 vlogic vlogic ref sky130_fd_sc_hd__buf_2
xsaff vlogic 0 ref div early saff
xcounter div 0 0 vlogic vlogic counted sky130_fd_sc_hd__buf_2
cdivwire div 0 10f

.csparam vdd={vdd}
.csparam fclk={fclk}
.csparam release={release}
.save v(clk) v(div) v(rst) v(xdivider.clock) i(vdd) i(vsense)

.control
set num_threads=1
option method=trap
let h = 0.5*vdd
set half = "$&h"
set failures = 0

foreach n 4 5 6 7 8 9 10 11 12 13 14 15 16
  alterparam ratio = $n
  reset
  let stop = release + (3*$n + 8)/fclk
  let step = 1/(50*fclk)
  tran $&step $&stop 0 $&step
  if time[length(time)-1] lt stop*0.999
    echo "error: transient aborted"
    quit 1
  end

  * a failed measure keeps its old value, so start every one from zero
  let tfirst = 0
  let rise2 = 0
  let rise3 = 0
  let fall1 = 0
  let fall2 = 0

  * release: clock edges from rst falling to the edge that raises div
  meas tran trst when v(rst)=$half fall=1
  meas tran tedge when v(clk)=$half rise=1 from=$&trst
  meas tran tfirst when v(div)=$half rise=1 from=$&trst
  meas tran tinternal when v(xdivider.clock)=$half rise=last from=$&trst to=$&tfirst
  meas tran tpin when v(clk)=$half rise=last from=$&trst to=$&tinternal
  let edges = floor((tpin - tedge)*fclk + 0.5) + 1
  let delay_ps = (tfirst - tpin)*1e12

  * period and duty in clock cycles
  meas tran rise2 when v(div)=$half rise=2 from=$&trst
  meas tran rise3 when v(div)=$half rise=3 from=$&trst
  meas tran fall2 when v(div)=$half fall=1 from=$&rise2
  meas tran fall1 when v(div)=$half fall=1 from=$&tfirst
  let first = (rise2 - tfirst)*fclk
  let firsthigh = (fall1 - tfirst)*fclk
  let cycles = (rise3 - rise2)*fclk
  let high = (fall2 - rise2)*fclk
  let duty_pct = 100*(fall2 - rise2)/(rise3 - rise2)
  let good = (abs(cycles - $n) lt 0.02) and (abs(high - floor($n/2)) lt 0.1)
  let good = good and (abs(first - $n) lt 0.02) and (abs(firsthigh - floor($n/2)) lt 0.1)
  if good eq 0
    let f = $failures + 1
    set failures = "$&f"
  end

  * clock pin charge on one rising edge, and supply power
  let qfrom = tedge - 0.25/fclk
  let qto = tedge + 0.25/fclk
  meas tran qpin integ i(vsense) from=$&qfrom to=$&qto
  let cin_ff = 1e15*qpin/vdd
  meas tran supply avg i(vdd) from=$&rise2 to=$&rise3
  let power_uw = -supply*vdd*1e6
  echo "ratio $n"
  print cycles high duty_pct good edges delay_ps cin_ff power_uw
  destroy all
end
echo "failures $failures"

* release at eight phases of the clock
alterparam ratio = 10
set base = "$&release"
foreach phase 0 0.125 0.25 0.375 0.5 0.625 0.75 0.875
  let r = $base + $phase/fclk
  alterparam release = $&r
  reset
  let stop = r + 16/fclk
  let step = 1/(50*fclk)
  tran $&step $&stop 0 $&step
  meas tran trst when v(rst)=$half fall=1
  meas tran tedge when v(clk)=$half rise=1 from=$&trst
  meas tran tfirst when v(div)=$half rise=1 from=$&trst
  meas tran tinternal when v(xdivider.clock)=$half rise=last from=$&trst to=$&tfirst
  meas tran tpin when v(clk)=$half rise=last from=$&trst to=$&tinternal
  let edges = floor((tpin - tedge)*fclk + 0.5) + 1
  let delay_ps = (tfirst - tpin)*1e12
  let lead_ps = (tedge - trst)*1e12
  let clock_delay_ps = (tinternal - tpin)*1e12
  echo "release phase $phase"
  print lead_ps edges delay_ps clock_delay_ps
  destroy all
end
.endc
.end
