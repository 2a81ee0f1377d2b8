* trim circuits idle: detector off, tracks open, comparator clock low
rdet_en det_en 0 100
rtrack_a track_a 0 100
rtrack_b track_b 0 100
rcmp_clk cmp_clk 0 100
