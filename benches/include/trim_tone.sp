* trim tone, available power at the 50 ohm source, one level for each band
* each level sits about 8 dB below the band's lowest input compression point over the corners
.param tone_band0=-28.5 tone_band1=-25.5 tone_band2=-25 tone_band3=-24
.param trim_tone_dbm={band==0 ? tone_band0 : band==1 ? tone_band1 : band==2 ? tone_band2 : tone_band3}
