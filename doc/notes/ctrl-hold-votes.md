# Votes kept through hold

With CTRL.hold set, the first version cleared the vote counters only on an update, which hold suppresses, so the two-bit counters kept adding samples and wrapped. The first vote after hold could then be a wrong tie. The counters are now cleared at every update slot whether or not the update is made. In the logic bench the detector gives the same answer on every sample while the code is held, so the wrapped count still voted the right way and no case caught the fault.
