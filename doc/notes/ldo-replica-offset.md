# Regulator: vreg 22 mV under the replica

## Seen
The first full LDO bench gave vreg 22 mV under the replica node at tt (0.582 V at 4.8 GHz) and 7 mV under it at ss (build/signoff/ldo_tt and ldo_ss, 08:46). Slower replica clock edges (INVx1 drivers in place of INVx2) changed nothing in a 7 ns run (-16.4 mV both ways, build/dev/supply/rep/a.sp and b.sp). A main device of 1440 fins in place of 1280 moved the offset to +3.3 mV (c.sp).

## Cause
The bench hung a ninth stage on tap 8, powered from vreg, so the main device fed nine stages while it is sized for eight replicas. A 9/8 current ratio is what the 1440-fin trial undid.

## Fix
The ninth stage was taken out of the bench, and tap 8 carries a spine buffer as in dll_analog. The main device stays at eight replicas. With that load the offset stays within 3 mV at every corner, for example -2.7 mV at 4.8 GHz and +0.3 mV at 3.2 GHz at ff (build/signoff/ldo_ff, 09:40).
