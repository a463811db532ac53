* two fingers of venla_core, one of MT and one of ST
.subckt venla_core gm ga s dr vb va vcas vss
x0 x gm s vss sg13_lv_nmos w=1.6u l=50n ng=1
x1 x ga s vss sg13_lv_nmos w=2u l=80n ng=1
.ends venla_core
