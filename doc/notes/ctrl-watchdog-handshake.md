# Watchdog missed short reference stops

The first watchdog counted pclk cycles between edges of bit 4 of a free-running lclk counter and fired after 128 cycles without one. At pclk 100 MHz that is 1.28 µs plus up to 16 lclk cycles, so a 1 µs stop of the reference was never seen. locked stayed high through the stop and no lol was set, and at or below about 125 MHz every stop under 1 µs was missed. The count could not simply be cut, because at pclk 400 MHz it must still span a whole heartbeat half-period of 16 lclk cycles or the watchdog fires on a running clock.

The watchdog now sends a toggle request through lclk and waits for its echo, sending the next one as soon as the echo is back. A request left unanswered for 16 pclk cycles fires it. The round trip is at most 4 pclk cycles at pclk 400 MHz with lclk at 400 MHz, and the logic bench sees locked fall 344 to 373 ns after a stop at pclk 50 MHz, 162 to 185 ns at 100 MHz and 36.5 to 46.4 ns at 400 MHz. Run against the new stop cases, the heartbeat version failed all three (no drop within 1 µs at 100 MHz or 500 ns at 50 MHz, and 310 ns at 400 MHz against at most 52.5 ns).

The echo flops keep their own reset from rst_n, outside the reset the watchdog drives, so they answer as soon as lclk returns. Held in the watchdog's reset they could never release it.
