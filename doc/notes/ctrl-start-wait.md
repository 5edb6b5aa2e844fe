# START wait against the lock time

A START wait of 1023 lclk cycles, the first choice for the WAIT reset value, takes 2.56 µs at 3.2 GHz, which alone breaks the 2 µs lock time from reset. The lock-time budget gives start-up 0.2 µs, so the reset value is 80 cycles (0.2 µs at 400 MHz, 0.13 µs at 600 MHz). If the LDO turns out to need longer, the register can be raised to 1023 at the cost of the lock time, and the LDO's start-up time should then be checked against the budget.
