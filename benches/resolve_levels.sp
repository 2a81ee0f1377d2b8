* each band's trim tone at rf_out at its strongest code, as the search finds it at this corner
.include ../spice/rx.sp
.include include/rx_fixture.sp
.include include/trim_tone.sp
vtone tone 0 0
.include include/rx_idle.sp

* the four trim tones, read back by the control section
vtone_dbm0 tone_dbm0 0 {tone_band0}
vtone_dbm1 tone_dbm1 0 {tone_band1}
vtone_dbm2 tone_dbm2 0 {tone_band2}
vtone_dbm3 tone_dbm3 0 {tone_band3}

* klu solver, a third faster on the whole chain
.option klu
.control
set num_threads=1

* the four trim tones as emf amplitudes
op
let emf = sqrt(0.4*10^(v(tone_dbm0)/10))
set emf0 = "$&emf"
let emf = sqrt(0.4*10^(v(tone_dbm1)/10))
set emf1 = "$&emf"
let emf = sqrt(0.4*10^(v(tone_dbm2)/10))
set emf2 = "$&emf"
let emf = sqrt(0.4*10^(v(tone_dbm3)/10))
set emf3 = "$&emf"

* bands and codes by their pin drivers and the coil's loss, because an alter needs no reset
let supply = v(vdd)
set supply = "$&supply"
set level_high = 0
set level_low = 10
foreach band 0 1 2 3
  let hz = 1070e6*($band eq 0) + 830e6*($band eq 1) + 710e6*($band eq 2) + 640e6*($band eq 3)
  set hz = "$&hz"
  let bit = $band % 2
  alter vband0 dc = $&bit*$supply
  let bit = floor($band/2)
  alter vband1 dc = $&bit*$supply
  let coil_ohm = 2*pi*$hz*@lcoil[inductance]/30
  alter rcoil = $&coil_ohm
  set best = 0
  foreach code 0 1 2 3 4 5 6 7
    let bit = $code % 2
    alter vcode0 dc = $&bit*$supply
    let bit = floor($code/2) % 2
    alter vcode1 dc = $&bit*$supply
    let bit = floor($code/4)
    alter vcode2 dc = $&bit*$supply
    ac lin 1 $hz $hz
    let gain = mag(v(rf_out))
    set gain = "$&gain"
    if $gain > $best
      set best = "$gain"
    end
  end
  echo "band $band best $best"
  let level = $best*($emf0*($band eq 0) + $emf1*($band eq 1) + $emf2*($band eq 2) + $emf3*($band eq 3))
  set level = "$&level"
  if $level > $level_high
    set level_high = "$level"
  end
  if $level < $level_low
    set level_low = "$level"
  end
end
echo "level_high = $level_high"
echo "level_low = $level_low"
.endc
