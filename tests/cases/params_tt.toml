# written by bench/model.sh (signoff sim signoff/magvane.toml model --corner tt) at tt from commit f15f22e (schematic netlists as committed), by bench/characterise.sh --noise
corner = "tt"
netlist = "schematic"
vdd = 1.8
temp = 27

[tuning]
fine = [0, 1024, 2047]
hz = [
  [964871314.986, 1074984441.73, 1154954414.24],
  [910440412.829, 1015340693.97, 1091803358.86],
  [855477287.647, 954961330.309, 1027138482.66],
  [811427144.824, 907164798.545, 976354899.331],
  [762404544.279, 853485940.21, 919191837.832],
  [726845807.738, 814681233.794, 878125841.214],
  [690628650.384, 774913684.911, 835687923.364],
  [661200013.096, 742318855.936, 801180661.225],
  [625803268.107, 702319016.11, 758391773.462],
  [601632326.348, 675384961.281, 729339242.179],
  [576903580.764, 647923483.711, 699439566.64],
  [556276929.371, 625028201.049, 674801817.144],
  [532987455.665, 599077347.883, 646911833.7],
  [515405426.165, 579445534.038, 625793943.14],
  [497183189.812, 559141821.126, 603932801.058],
  [481823782.815, 541983215.587, 585507203.385],
  [461557581.646, 519475158.94, 561133272.369],
  [448323081.391, 504540154.943, 545219610.888],
  [434452007.139, 489121719.895, 528575626.639],
  [422684019.086, 475931950.744, 514403040.916],
  [409116531.944, 460720443.593, 498052342.437],
  [398677162.995, 449031605.993, 485426979.235],
  [387666154.786, 436729369.102, 472176793.701],
  [378261318.967, 426197945.587, 460811113.571],
  [366581994.76, 413017451.115, 446582574.062],
  [358174028.645, 403563525.452, 436380530.742],
  [349288547.975, 393632258.197, 425671689.93],
  [341646301.961, 385009190.721, 416388102.336],
  [332787856.837, 375092423.593, 405606258.236],
  [325833729.579, 367290410.256, 397213886.687],
  [318475991.001, 359018017.465, 388284320.962],
  [312094021.897, 351872657.878, 380593939.386],
]

[target]
frequency_hz = 800e6
band = 5
fine = [0, 256, 512, 768, 832, 833, 1024, 1280, 1536, 1792, 2047]
hz = [726764325.92, 751373506.497, 774123871.489, 795208279.566, 800151120.19, 800247784.017, 814465030.054, 832287553.527, 848693702.462, 863926057.563, 877876758.202]

[dac]
delay_ns = 1.8844
time_ns = [0, 1, 2, 5, 10, 20, 50, 100, 200]
remaining = [1.0000, 0.2785, 0.1101, 0.0151, 0.0068, -0.0100, -0.0034, 0.0000, 0.0015]

[detector]
offset_ps = 18.102
aperture_ps = 0.201
clk_to_q_ps = 266.3

[divider]
delay_ps = 463.6
high_fraction = 0.5023

[bias]
time_ns = [0, 10, 20, 30, 40, 50, 60, 70, 80, 90, 100, 110, 120, 130, 140, 150, 160, 170, 180, 190, 200, 210, 220, 230, 240, 250, 260, 270, 280, 290]
fraction = [0.0000, 0.0000, 0.0000, 0.0000, 0.8990, 0.8997, 0.8923, 0.8901, 0.8890, 0.8887, 0.8885, 0.8870, 0.9195, 0.9666, 0.9838, 0.9929, 0.9967, 0.9985, 0.9992, 0.9996, 0.9998, 0.9998, 0.9999, 0.9999, 0.9999, 0.9999, 0.9999, 0.9999, 0.9999, 0.9999]

[noise]
# estimates from ngspice, not measured noise: the ISF from 24 charge kicks at fine 830,
# device channel noise from .noise at 24 bias points of the cycle at every code through that ISF,
# and dac and bias noise on vn and vp from .noise times the oscillator's measured gain to each
offset_hz = 1e6
sources = ["vn_branch", "vp_branch", "main", "latch", "dac", "bias"]
band = [5, 5, 5, 5]
fine = [830, 256, 1024, 1792]
frequency_hz = [799876567.1, 751346823.9, 814418204.7, 863879388.3]
vn = [0.9815447046, 0.9593364991, 0.9887842447, 1.016341208]
vp = [0.507210438, 0.5314238928, 0.4993493747, 0.4695457169]
thermal_dbc = [[-114.68, -117.66, -110.31, -115.14, -92.49, -100.78], [-114.75, -117.92, -110.47, -115.33, -91.29, -98.97], [-114.66, -117.58, -110.26, -115.07, -92.92, -101.43], [-114.58, -117.29, -110.11, -114.83, -94.53, -104.05]]
flicker_dbc = [[-104.80, -127.94, -100.17, -124.16, -87.57, -87.21], [-104.66, -127.49, -100.25, -125.73, -86.82, -86.87], [-104.86, -128.07, -100.14, -123.71, -87.90, -87.39], [-105.20, -128.56, -100.08, -122.43, -89.24, -88.13]]
