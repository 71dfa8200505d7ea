* pemlin conventional channel holds: DC state of a settle pulse for the instance xconv
Lholdconvp xconv.xp outnconv 1e30
Lholdconvn xconv.xn outpconv 1e30
