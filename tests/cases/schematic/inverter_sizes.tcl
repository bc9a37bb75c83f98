# Sizes for the inverter cases
dict set sizes status initial
dict set sizes width {n 0.36 p 0.42}
