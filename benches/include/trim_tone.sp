* trim tone, available power at the 50 ohm source
.param trim_tone_dbm=-26
