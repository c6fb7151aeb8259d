# Copy error, attempt 1: strong-inversion pair straight on the inputs

The NMOS input pair took vdd_dom and sd directly. Its gates sat at the top rail, the pair and its load went into triode, and the OTA gain was about 1.7. The copy error was tens of percent at every current. Fix: matched NMOS source-follower level shifters on both inputs.
