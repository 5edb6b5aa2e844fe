# Regulator OTA: no gain at 0.60 V input

## Seen
The first OTA (symmetrical, NMOS pair at 4 fins, 2-fin PMOS diodes, tail on vbn) never brought the replica to vref. With the tail on vbn (0.28 V at code 16) the gate slewed at a few mV/ns and vreg sat at 0.45 V after 14 ns (build/signoff/ldo_tt, 07:52). With the tail moved to vref the OTA alone had a gain of 5.4 at ss and its output could not rise above 0.49 V for a 50 mV input step (build/dev/supply/ldo/ota_ss.sp), while the pass gate must sit near 0.45 to 0.50 V.

## Cause
The inputs sit at 0.60 V on a 0.665 V supply. The PMOS diodes put the drains of the input pair at 0.25 to 0.34 V with the tail at 0.21 to 0.25 V, so the pair ran in triode. vbn from the DAC is also too low to bias a tail with useful current.

## Fix
The tail is biased from vref (4 fins, about 60 uA), the diodes are 10 fins so that their drop is small, and a cross-coupled pair at 0.6 of the diode width cancels part of the diode conductance. The OTA gain is now 20 at ss and 33 at ff, and its output reaches 0.04 to 0.60 V at ss (ota_ss.sp with ldo_ndio=10 ldo_ncc=6). The cross-coupled pair must stay well under the diode width, or the load latches.
