* pemlin conventional channel nodesets for the instance xconv, as in benches/channel_wells.spice
.nodeset v(outpconv)={vcm} v(outnconv)={vcm} v(xconv.xp)={vcm} v(xconv.xn)={vcm} v(xconv.cmc)=0.47
