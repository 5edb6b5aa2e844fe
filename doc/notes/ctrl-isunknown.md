# $isunknown on a concatenation in Icarus

The first reset test reported every output as unknown, although the printed values were all 0 or 1. Icarus 13 returns 1 from `$isunknown({a, b})` for a concatenation of known values, while `$isunknown(a)` on a plain variable works. The test now gathers the outputs into one vector and checks `(^vector) === 1'bx`, which is x exactly when some bit is x or z. A copy of the controller with one reset assignment removed gives unknown_outputs = 12, so the check does catch a missing reset.
