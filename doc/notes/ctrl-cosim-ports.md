# d_cosim port count mismatch is only a warning

Leaving one node out of the d_cosim output list runs to the end and prints only "Warning: mismatched XSPICE/co-simulator output counts: 18/19". Bits are matched by position, so a node left out in the middle moves every later bit onto the wrong node and the last bit is dropped. A bench built on loop_harness should fail its run when that warning appears in the ngspice log.
