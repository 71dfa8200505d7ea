* pemlin fhp_code: differential response at each pseudo-resistor code 0 to 7

.include benches/fixture.spice
.param ac_dm=1

Vsup vdd 0 {vdd}
Xdut inp inn outp outn vcm ibias c2 c1 c0 settle vdd 0 pemlin_channel
.include design/pemlin_channel.spice
.include benches/channel_wells.spice
.include benches/channel_holds.spice

.include benches/small_signal.spice

.control
set wr_singlescale
set wr_vecnames
let supply = @vsup[dc]

* The code sources are pwl sources; alter sets their DC value, which the
* operating point of each ac analysis takes.
foreach code 0 1 2 3 4 5 6 7
  if $code = 0
    alter vc2 dc = 0
    alter vc1 dc = 0
    alter vc0 dc = 0
  end
  if $code = 1
    alter vc2 dc = 0
    alter vc1 dc = 0
    alter vc0 dc = supply
  end
  if $code = 2
    alter vc2 dc = 0
    alter vc1 dc = supply
    alter vc0 dc = 0
  end
  if $code = 3
    alter vc2 dc = 0
    alter vc1 dc = supply
    alter vc0 dc = supply
  end
  if $code = 4
    alter vc2 dc = supply
    alter vc1 dc = 0
    alter vc0 dc = 0
  end
  if $code = 5
    alter vc2 dc = supply
    alter vc1 dc = 0
    alter vc0 dc = supply
  end
  if $code = 6
    alter vc2 dc = supply
    alter vc1 dc = supply
    alter vc0 dc = 0
  end
  if $code = 7
    alter vc2 dc = supply
    alter vc1 dc = supply
    alter vc0 dc = supply
  end

  ac dec 20 1u 100k
  let vout = v(outp) - v(outn)
  wrdata fhp_code{$code}.dat vout
  destroy
end
.endc

.end
