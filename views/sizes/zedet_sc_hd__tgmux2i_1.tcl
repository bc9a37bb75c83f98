# Fixed unit widths in um for the leaf gate that logical effort is fitted on
dict set sizes status unit
dict set sizes width {
    inv_n  0.42  inv_p  0.55
    pass_n 0.36  pass_p 0.42
}
