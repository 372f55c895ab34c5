# The lane's bench drivers: PRBS7 start states and jitter seeds, read by benches/stimulus.py.
# The project's own test input. Changing a value changes the lane's pattern and jitter, and the
# model's replay of it (it reads the JSON that benches/stimulus.py writes).

[prbs]
# PRBS7 (x^7 + x^6 + 1) register at the first bit of each wire; the register shifts left and the
# new bit ((r >> 6) ^ (r >> 5)) & 1 is the bit sent (two bits a symbol, first bit the MSB).
# The aggressors run the same sequence 42 and 85 bits after the victim (a third and two thirds of
# the 127-bit period), so no wire repeats another's pattern in step.
victim_start = 0x7f
aggressor_a_start = 0x33        # the victim's register 42 bits on
aggressor_b_start = 0x5b        # the victim's register 85 bits on

[jitter_seeds]
# numpy PCG64 seeds, one stream each: the common (low-pass) jitter shared by every wire and the
# clock, and the independent white jitter of each wire.
common_lowpass = 1001
victim_white = 2001
aggressor_a_white = 2002
aggressor_b_white = 2003
clock_white = 2004
