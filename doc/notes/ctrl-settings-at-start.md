# WAIT and BAND read while running

The controller description said PRESET, WAIT and BAND are read when START begins, but only PRESET was. START compared its count with the synchronised WAIT on every cycle, and every rail carry used the synchronised BAND. The six BAND bits cross into lclk through plain two-flop synchronisers, so a write during TRACK could be seen torn for a cycle, and a carry in that cycle would move fine by an offset nobody wrote. START now copies BAND into its own register and loads WAIT into a down-counter at its entry, so all three settings are taken at the same point and a write takes effect at the next start.
