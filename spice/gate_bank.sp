* gate-side capacitance of the input loop
.subckt gate_bank lg band_line1 band_line2 band_line3
+ fine_base1 fine_base2 fine_base3 fine_base4 fine_base5 fine_base6 fine_base7
+ fine_band1_1 fine_band1_2 fine_band1_3 fine_band1_4 fine_band1_5 fine_band1_6 fine_band1_7
+ fine_band2_1 fine_band2_2 fine_band2_3 fine_band2_4 fine_band2_5 fine_band2_6 fine_band2_7
+ fine_band3_1 fine_band3_2 fine_band3_3 fine_band3_4 fine_band3_5 fine_band3_6 fine_band3_7 vss
* centres band 0 at code 3.5
xfixed lg vss cap_cmim w=2.3e-6 l=2.3e-6 m=5

* band lines, switch q about 30
xline1 lg band_line1 vss segment units=65 wsw=60u ng=15
xline2 lg band_line2 vss segment units=61 wsw=50u ng=13
xline3 lg band_line3 vss segment units=52 wsw=40u ng=10

* fine elements grow with code, so every step is near 1.85 percent
xbase1 lg fine_base1 vss segment units=3 wsw=4u ng=1
xbase1h lg fine_base1 vss segment_half pairs=1 wsw=1u ng=1
xband1_1 lg fine_band1_1 vss segment units=3 wsw=4u ng=1
xband2_1 lg fine_band2_1 vss segment units=3 wsw=4u ng=1
xband3_1 lg fine_band3_1 vss segment units=2 wsw=3u ng=1
xband3_1h lg fine_band3_1 vss segment_half pairs=1 wsw=1u ng=1

xbase2 lg fine_base2 vss segment units=4 wsw=6u ng=2
xband1_2 lg fine_band1_2 vss segment units=3 wsw=4u ng=1
xband2_2 lg fine_band2_2 vss segment units=3 wsw=4u ng=1
xband3_2 lg fine_band3_2 vss segment units=2 wsw=3u ng=1
xband3_2h lg fine_band3_2 vss segment_half pairs=1 wsw=1u ng=1

xbase3 lg fine_base3 vss segment units=4 wsw=6u ng=2
xband1_3 lg fine_band1_3 vss segment units=3 wsw=4u ng=1
xband1_3h lg fine_band1_3 vss segment_half pairs=1 wsw=1u ng=1
xband2_3 lg fine_band2_3 vss segment units=3 wsw=4u ng=1
xband3_3 lg fine_band3_3 vss segment units=3 wsw=4u ng=1

xbase4 lg fine_base4 vss segment units=4 wsw=6u ng=2
xbase4h lg fine_base4 vss segment_half pairs=1 wsw=1u ng=1
xband1_4 lg fine_band1_4 vss segment units=3 wsw=4u ng=1
xband1_4h lg fine_band1_4 vss segment_half pairs=1 wsw=1u ng=1
xband2_4 lg fine_band2_4 vss segment units=3 wsw=4u ng=1
xband3_4 lg fine_band3_4 vss segment units=3 wsw=4u ng=1

xbase5 lg fine_base5 vss segment units=4 wsw=6u ng=2
xbase5h lg fine_base5 vss segment_half pairs=1 wsw=1u ng=1
xband1_5 lg fine_band1_5 vss segment units=4 wsw=4u ng=1
xband2_5 lg fine_band2_5 vss segment units=3 wsw=4u ng=1
xband2_5h lg fine_band2_5 vss segment_half pairs=1 wsw=1u ng=1
xband3_5 lg fine_band3_5 vss segment units=3 wsw=4u ng=1

xbase6 lg fine_base6 vss segment units=5 wsw=6u ng=2
xband1_6 lg fine_band1_6 vss segment units=4 wsw=4u ng=1
xband2_6 lg fine_band2_6 vss segment units=3 wsw=4u ng=1
xband2_6h lg fine_band2_6 vss segment_half pairs=1 wsw=1u ng=1
xband3_6 lg fine_band3_6 vss segment units=3 wsw=4u ng=1
xband3_6h lg fine_band3_6 vss segment_half pairs=1 wsw=1u ng=1

xbase7 lg fine_base7 vss segment units=5 wsw=6u ng=2
xband1_7 lg fine_band1_7 vss segment units=4 wsw=4u ng=1
xband1_7h lg fine_band1_7 vss segment_half pairs=1 wsw=1u ng=1
xband2_7 lg fine_band2_7 vss segment units=4 wsw=4u ng=1
xband3_7 lg fine_band3_7 vss segment units=3 wsw=4u ng=1
xband3_7h lg fine_band3_7 vss segment_half pairs=1 wsw=1u ng=1

xwire lg vss cparasitic c=30f
.ends gate_bank
