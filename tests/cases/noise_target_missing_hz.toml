[target]
frequency_hz = 800e6
band = 12
fine = [0, 1024, 1280, 2047]
