# Hand-worked multifinger cases, W = 6 um, L = 0.3 um
#
# Rule values: licon.1 contact 0.17, licon.11 contact to gate 0.055,
# licon.5a diffusion enclosure of contact 0.04 (um).
#   inner strip = 0.17 + 2 x 0.055          = 0.28
#   outer strip = 0.055 + 0.17 + 0.04       = 0.265
#   strip perimeter = 2 x (finger + strip), gate edge included
#   squares = (0.17 / 2 + 0.055) / W = 0.14 / 6 = 0.0233333 on both sides
#   rg = (48.2 x finger / (3 x 0.3) + 152) / nf
#
# 1 finger, finger 6: one outer strip each side
#   ad = as = 6 x 0.265 = 1.59, pd = ps = 2 x 6.265 = 12.53
#   rg = 48.2 x 6 / 0.9 + 152 = 321.3333 + 152 = 473.3333
# 3 fingers, finger 2: one outer and one inner strip each side
#   ad = as = 2 x 0.265 + 2 x 0.28 = 1.09
#   pd = ps = 2 x 2.265 + 2 x 2.28 = 9.09
#   rg = (48.2 x 2 / 0.9 + 152) / 3 = 259.1111 / 3 = 86.37037
# 4 fingers, finger 1.5: drain two inner strips, source two outer and one inner
#   drain area 2 x 1.5 x 0.28 = 0.84, perimeter 4 x 1.78 = 7.12
#   source area 1.5 x (2 x 0.265 + 0.28) = 1.215, perimeter 4 x 1.765 + 2 x 1.78 = 10.62
#   rg = (48.2 x 1.5 / 0.9 + 152) / 4 = 232.3333 / 4 = 58.08333
# 5 fingers, finger 1.2: one outer and two inner strips each side
#   ad = as = 1.2 x (0.265 + 2 x 0.28) = 0.99
#   pd = ps = 2 x 1.465 + 4 x 1.48 = 8.85
#   rg = (48.2 x 1.2 / 0.9 + 152) / 5 = 216.2667 / 5 = 43.25333
#
# With drain outer the source and drain columns swap.

set rfmos_cases {
    {w 6 l 0.3 nf 1 drain inner  ad 1.59  as 1.59  pd 12.53 ps 12.53 nrd 0.0233333 nrs 0.0233333 rg 473.3333}
    {w 6 l 0.3 nf 1 drain outer  ad 1.59  as 1.59  pd 12.53 ps 12.53 nrd 0.0233333 nrs 0.0233333 rg 473.3333}
    {w 6 l 0.3 nf 3 drain inner  ad 1.09  as 1.09  pd 9.09  ps 9.09  nrd 0.0233333 nrs 0.0233333 rg 86.37037}
    {w 6 l 0.3 nf 3 drain outer  ad 1.09  as 1.09  pd 9.09  ps 9.09  nrd 0.0233333 nrs 0.0233333 rg 86.37037}
    {w 6 l 0.3 nf 4 drain inner  ad 0.84  as 1.215 pd 7.12  ps 10.62 nrd 0.0233333 nrs 0.0233333 rg 58.08333}
    {w 6 l 0.3 nf 4 drain outer  ad 1.215 as 0.84  pd 10.62 ps 7.12  nrd 0.0233333 nrs 0.0233333 rg 58.08333}
    {w 6 l 0.3 nf 5 drain inner  ad 0.99  as 0.99  pd 8.85  ps 8.85  nrd 0.0233333 nrs 0.0233333 rg 43.25333}
    {w 6 l 0.3 nf 5 drain outer  ad 0.99  as 0.99  pd 8.85  ps 8.85  nrd 0.0233333 nrs 0.0233333 rg 43.25333}
}
