# written by hand for the logic bench: a geometric band table (1.2 GHz at band 0 and fine 1024, 4.3% band steps, 24% fine span) with first-target block figures, not a characterised corner
corner = "hand"
netlist = "schematic"
vdd = 1.8
temp = 27

[tuning]
fine = [0, 1024, 2047]
hz = [
    [1.0560e+09, 1.2000e+09, 1.3439e+09],
    [1.0106e+09, 1.1484e+09, 1.2861e+09],
    [9.6714e+08, 1.0990e+09, 1.2308e+09],
    [9.2555e+08, 1.0518e+09, 1.1778e+09],
    [8.8575e+08, 1.0065e+09, 1.1272e+09],
    [8.4766e+08, 9.6325e+08, 1.0787e+09],
    [8.1121e+08, 9.2183e+08, 1.0323e+09],
    [7.7633e+08, 8.8220e+08, 9.8796e+08],
    [7.4295e+08, 8.4426e+08, 9.4547e+08],
    [7.1100e+08, 8.0796e+08, 9.0482e+08],
    [6.8043e+08, 7.7322e+08, 8.6591e+08],
    [6.5117e+08, 7.3997e+08, 8.2868e+08],
    [6.2317e+08, 7.0815e+08, 7.9304e+08],
    [5.9637e+08, 6.7770e+08, 7.5894e+08],
    [5.7073e+08, 6.4856e+08, 7.2631e+08],
    [5.4619e+08, 6.2067e+08, 6.9508e+08],
    [5.2270e+08, 5.9398e+08, 6.6519e+08],
    [5.0023e+08, 5.6844e+08, 6.3659e+08],
    [4.7872e+08, 5.4400e+08, 6.0921e+08],
    [4.5813e+08, 5.2060e+08, 5.8302e+08],
    [4.3843e+08, 4.9822e+08, 5.5795e+08],
    [4.1958e+08, 4.7680e+08, 5.3395e+08],
    [4.0154e+08, 4.5629e+08, 5.1099e+08],
    [3.8427e+08, 4.3667e+08, 4.8902e+08],
    [3.6775e+08, 4.1790e+08, 4.6799e+08],
    [3.5193e+08, 3.9993e+08, 4.4787e+08],
    [3.3680e+08, 3.8273e+08, 4.2861e+08],
    [3.2232e+08, 3.6627e+08, 4.1018e+08],
    [3.0846e+08, 3.5052e+08, 3.9254e+08],
    [2.9520e+08, 3.3545e+08, 3.7566e+08],
    [2.8250e+08, 3.2103e+08, 3.5951e+08],
    [2.7035e+08, 3.0722e+08, 3.4405e+08],
]

[target]
frequency_hz = 800e6
band = 9
fine = [0, 256, 512, 768, 1024, 1280, 1536, 1792, 2047]
hz = [7.1100e+08, 7.3524e+08, 7.5948e+08, 7.8372e+08, 8.0796e+08, 8.3220e+08, 8.5644e+08, 8.8067e+08, 9.0482e+08]

[dac]
delay_ns = 0.4
time_ns = [0, 2, 5, 10, 20, 50]
remaining = [1.0, 0.5, 0.2, 0.05, 0.005, 0.0]

[detector]
offset_ps = 20.0
aperture_ps = 2.0
clk_to_q_ps = 400.0

[divider]
delay_ps = 300.0
high_fraction = 0.5

[bias]
time_ns = [0, 50, 100, 200, 300, 400]
fraction = [0.0, 0.4, 0.75, 0.95, 0.99, 1.0]

[noise]
offset_hz = 1e6
sources = ["vn_branch", "vp_branch", "main", "latch", "dac", "bias"]
band = [9, 9]
fine = [512, 1536]
frequency_hz = [7.5948e+08, 8.5644e+08]
vn = [0.80, 1.00]
vp = [1.00, 0.80]
thermal_dbc = [
    [-110.0, -111.0, -105.0, -108.0, -116.0, -119.0],
    [-109.0, -110.0, -104.0, -107.0, -115.0, -118.0],
]
flicker_dbc = [
    [-100.0, -101.0, -108.0, -110.0, -112.0, -116.0],
    [-103.0, -104.0, -107.0, -109.0, -111.0, -115.0],
]
