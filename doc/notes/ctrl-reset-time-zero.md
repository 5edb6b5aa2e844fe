# Reset asserted from time zero

With rst_n declared as `logic rst_n = 1'b0`, no negedge happens in simulation, so the asynchronous reset only takes effect at the first clock edge and every output is x before it. In silicon the reset is a level and this cannot happen, but a test that starts low at time zero would blame the RTL. The reset test starts rst_n at x and drives it low at 10 ps, which is a negedge, and checks the outputs before any clock edge as well as during and after reset.
