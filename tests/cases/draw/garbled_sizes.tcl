# Sizes file cut off in the middle of its width dict
dict set sizes status initial
dict set sizes width {
    clk1_n 0.36  clk1_p 0.42
