# written by bench/model.sh at tt from commit 056f915 (schematic netlists as committed), by bench/characterise.sh --noise
corner = "tt"
netlist = "schematic"
vdd = 1.8
temp = 27

[tuning]
fine = [0, 1024, 2047]
hz = [
  [1000700304.08, 1127416101.48, 1218739416.58],
  [927814454.547, 1047317751.6, 1136302941.27],
  [863521920.62, 975584522.424, 1058771971.17],
  [808762400.93, 915014467.014, 993687539.54],
  [758158538.905, 858785156.256, 932999594.129],
  [714955879.481, 811200020.311, 882266437.308],
  [675559149.41, 767383791.814, 835367749.596],
  [640990758.081, 728774273.281, 793912080.098],
  [608562460.426, 691678933.929, 753943299.702],
  [580488287.638, 660078576.52, 719558178.069],
  [554515950.998, 630977997.029, 687549582.251],
  [531150683.45, 604636366.974, 659066870.637],
  [509014404.61, 579590806.27, 631873055.884],
  [489264868.572, 557326563.602, 607777674.498],
  [470722072.737, 536373298.564, 585006340.92],
  [453785687.78, 517299641.022, 564320765.956],
  [437389579.182, 498773020.595, 544203238.561],
  [422770430.976, 482203785.901, 526191367.484],
  [408837654.627, 466423634.972, 509091411.942],
  [396072671.418, 451903626.244, 493316400.207],
  [383606075.058, 437826823.71, 477965212.21],
  [372304883.492, 425003683.027, 464009441.933],
  [361528965.11, 412748159.39, 450667365.684],
  [351480167.599, 401333511.206, 438244393.992],
  [341634801.248, 390110877.55, 426018722.378],
  [332643030.158, 379878035.505, 414904551.381],
  [323999821.905, 370086500.951, 404185741.225],
  [315896523.246, 360911429.664, 394198953.818],
  [307980933.138, 351888878.674, 384331381.304],
  [300668323.55, 343569979.133, 375277640.974],
  [293597472.761, 335532635.87, 366535587.688],
  [286943364.152, 327966121.519, 358267734.597],
]

[target]
frequency_hz = 800e6
band = 5
fine = [0, 256, 512, 768, 889, 890, 1024, 1280, 1536, 1792, 2047]
hz = [715130911.844, 741931320.944, 766863410.275, 789903260.631, 800222103.548, 800310476.894, 811278310.927, 830995194.273, 849368498.655, 866418957.572, 882230069.105]

[dac]
delay_ns = 3.3846
time_ns = [0, 1, 2, 5, 10, 20, 50, 100, 200, 500]
remaining = [1.0000, 0.4163, 0.2901, 0.2149, 0.1841, 0.1742, 0.1423, 0.1045, 0.0721, 0.0274]

[detector]
offset_ps = 18.102
aperture_ps = 0.201
clk_to_q_ps = 266.3

[divider]
delay_ps = 463.6
high_fraction = 0.5023

[bias]
time_ns = [0, 10, 20, 30, 40, 50, 60, 70, 80, 90, 100, 110, 120, 130, 140, 150, 160, 170, 180, 190]
fraction = [0.0000, 0.0000, 0.0000, 0.0000, 0.8840, 0.8809, 0.8786, 0.8776, 0.8773, 0.8771, 0.8770, 0.8770, 0.8770, 0.8770, 0.8770, 0.8770, 0.8770, 0.8770, 0.8770, 0.8770]

[noise]
# estimates from ngspice, not measured noise: the ISF from 24 charge kicks at fine 886,
# device channel noise from .noise at 24 bias points of the cycle at every code through that ISF,
# and dac and bias noise on vn and vp from .noise times the oscillator's measured gain to each
offset_hz = 1e6
sources = ["vn_branch", "vp_branch", "main", "latch", "dac", "bias"]
band = [5, 5, 5, 5]
fine = [886, 256, 1024, 1792]
frequency_hz = [800126347.6, 742088630.5, 811410377.4, 866519668.2]
vn = [0.9831337029, 0.9592729363, 0.9881307647, 1.014635886]
vp = [0.5054816908, 0.5314923902, 0.5000568621, 0.4713824107]
thermal_dbc = [[-114.12, -117.06, -110.41, -117.15, -91.99, -100.10], [-114.20, -117.32, -110.59, -117.45, -90.50, -97.90], [-114.10, -117.00, -110.37, -117.09, -92.36, -100.64], [-114.02, -116.72, -110.21, -116.76, -94.45, -103.84]]
flicker_dbc = [[-104.14, -126.38, -100.82, -130.41, -86.29, -87.09], [-104.08, -125.91, -100.96, -132.55, -86.25, -86.39], [-104.17, -126.47, -100.81, -129.84, -86.27, -87.27], [-104.37, -126.94, -100.72, -128.15, -86.18, -88.24]]
