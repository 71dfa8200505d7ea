# Model block run on the second floating bias

On the second floating bias the model bench stopped in its pemlin_pr block run (benches/model/pr_iv.sp) at every corner.

## Cause

Two things.

- At tt the fit reads C_S from the .ac at each level of S and needs it positive from 0.15 V below vcm. With the replica loop, C_S at 5 Hz turns negative from about 0.1 V below vcm (-2.7 fF at 0.45 V, -0.09 fF at 0.5 V, +0.27 fF at 0.55 V and 0.37 fF at vcm), where the loop overshoots S.
- At slow and fast each level's DC sweep began from the last point of the sweep before it, with a terminal up to 1.6 V below S. From there the replica loop took a state that carries nanoamperes with both terminals on S (36 pA at vcm at slow, 23 nA at fast), where a fresh operating point carries attoamperes, and a sweep upward from its low end lost the operating point a few steps in; every sweep after the first failure then failed too.

## Fix

The fit takes C_S over the positive levels on either side of vcm and holds its end values beyond them. The block run sweeps each half from S down and from S up, and before each sweep resets the circuit with the sources and nodesets moved to the level (alterparam and reset), so that every sweep starts from a fresh operating point. The downward sweep stops at 0 V, below which no node of the channel goes; the fit holds a level's row at its 0 V value below that.
