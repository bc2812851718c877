* BENCH CLOCK
* CLK at DVDD through 50 Ohm, 200 kHz. The deck sets first_rise and high_time, CLK's high time between
* the 50 % points (2.5 us +/- 5 ns at the pin). The edges are 4 ns, because 5 ns ramps stopped an offset run
* at fast_hot with 'timestep too small' 1.5 ns into a fall.
Vck clks 0 pulse(0 {dvdd} {first_rise} 4n 4n {high_time - 4n} 5u)
