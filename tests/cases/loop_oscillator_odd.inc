* High-mode code 7, tuned every 0.05 V; written by the loop bench
.func oscillator_hz(x) = pwl(x
+ , 0.1, 3.34280983e+09
+ , 0.15, 3.3452e+09
+ , 0.2)
