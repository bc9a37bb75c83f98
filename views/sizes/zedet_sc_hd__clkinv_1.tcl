# Fixed unit widths in um for the leaf gate that logical effort is fitted on
dict set sizes status unit
dict set sizes width {
    data_n 0.36  data_p 0.42
    clock_n 0.36 clock_p 0.42
}
