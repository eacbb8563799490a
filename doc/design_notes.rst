Design notes
============

Each entry is a failure met while the design was made, with its cause and the fix that was taken.

Settling at ss_cold against the supply limit
--------------------------------------------

The error budget (``make budget``) found that the plan's tail current, 0.65 of 150 uA at ss_cold,
leaves about 0.5 LSB of the 1.2 V h1 step unsettled at the phi1e edge when the input pair runs at
gm/Id 20, and several LSB at gm/Id 15. The cause is that slewing takes 129 ns of the 205 ns, so the
linear part has only about six time constants. A tail of 158 uA at typical settles to 0.2 LSB and
keeps the total at 0.43 mA, inside the 0.45 mA limit, so the OTA is sized near that tail with its
input pair in moderate inversion.
