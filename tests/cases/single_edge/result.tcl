# Results of a made-up single-edge cell on 2 x 2 grids, for the single-edge table writer
dict set result cell CELL
dict set result corner tt_027C_1v80
dict set result vdd 1.80
dict set result temp 27
dict set result area_um2 27.5264
dict set result slews_ns {0.1 0.2}
dict set result loads_pf {0.002 0.008}
dict set result constraint_slews_ns {0.1 0.2}
dict set result pins {CLK {direction input rise_capacitance_pf 0.0021 fall_capacitance_pf 0.0019} D {direction input rise_capacitance_pf 0.0017 fall_capacitance_pf 0.0017} Q {direction output}}
dict set result arcs {
    {pin Q related CLK type rising_edge sense non_unate cell_rise {{0.3 0.4} {0.5 0.6}} cell_fall {{0.2 0.2} {0.4 0.4}}}
    {pin D related CLK type setup_rising rise_constraint {{0.1 0.1} {0.1 0.1}} fall_constraint {{0.12 0.12} {0.12 0.12}}}
    {pin D related CLK type hold_rising rise_constraint {{-0.01 -0.01} {-0.01 -0.01}} fall_constraint {{-0.03 -0.03} {-0.03 -0.03}}}
}
