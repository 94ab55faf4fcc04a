# tests/cases/params_tt.toml as the loop bench writes its file: the target band's tuning row alone, and no [bias] or [noise]
corner = "tt"
netlist = "schematic"
vdd = 1.8
temp = 27

[tuning]
band = 5
fine = [0, 1024, 2047]
hz = [
  [726845807.738, 814681233.794, 878125841.214],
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
