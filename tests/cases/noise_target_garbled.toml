[target]
frequency_hz = 800e6
band = 12
fine = [0, 1024, 1280, 2047]
hz = [7.0e8, 7.9e8, 8.1e8x, 8.8e8]
