* BENCH CLOCK
* CLK at DVDD through 50 Ohm, 200 kHz, first rise at 2.5 us. The deck sets high_time, CLK's high time between
* the 50 % points (2.5 us +/- 5 ns at the pin). Edges of 4 ns, because with 5 ns ramps about one run in ten
* stopped with 'timestep too small' 1.5 ns into a falling edge at fast_hot.
Vck clks 0 pulse(0 {dvdd} 2.5u 4n 4n {high_time - 4n} 5u)
