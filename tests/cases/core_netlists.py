"""Netlists of venla_core as signoff serves them: the schematic, one instance
a device, and an extraction, one instance a finger, some drawn drain to source."""

SCHEMATIC = """* venla_core
.subckt venla_core gm ga s dr vb va vcas ref vss
xmt x gm s vss sg13_lv_nmos w=80u l=0.13u ng=50
xst x ga s vss sg13_lv_nmos w=160u l=0.13u ng=80
xmc dr vcas x vss sg13_lv_nmos w=800u l=0.13u ng=200
xcm xr vb vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1
xcr vb vcas xr vss sg13_lv_nmos w=16u l=0.13u ng=4
xref ref vb vss vss sg13_lv_nmos w=16u l=0.13u ng=10
xcs va va vss vss sg13_lv_nmos w=16u l=0.13u ng=8
.ends venla_core
"""

# three MT fingers (one flipped), four ST fingers (two flipped), two Mcas
# fingers (one flipped), CTm, its cascode, two CTs fingers (one flipped),
# two DAC reference fingers, and wiring capacitors
EXTRACTED = """* venla_core, extracted
.subckt venla_core gm ga s dr vb va vcas ref vss
X0 x vcas dr vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X1 s ga x vss sg13_lv_nmos w=2u l=0.13u pre_layout=0
X2 x gm s vss sg13_lv_nmos w=1.6u l=0.13u pre_layout=0
X3 x ga s vss sg13_lv_nmos w=2u l=0.13u pre_layout=0
X4 s gm x vss sg13_lv_nmos w=1.6u l=0.13u pre_layout=0
X5 dr vcas x vss sg13_lv_nmos w=4u l=0.13u pre_layout=0
X6 x gm s vss sg13_lv_nmos w=1.6u l=0.13u pre_layout=0
X7 s ga x vss sg13_lv_nmos w=2u l=0.13u pre_layout=0
X8 x ga s vss sg13_lv_nmos w=2u l=0.13u pre_layout=0
X9 xr vb vss vss sg13_lv_nmos w=1.6u l=0.13u pre_layout=0
X10 vb vcas xr vss sg13_lv_nmos w=4u l=0.13u pre_layout=0
X11 va va vss vss sg13_lv_nmos w=2u l=0.13u pre_layout=0
X12 vss va va vss sg13_lv_nmos w=2u l=0.13u pre_layout=0
X13 ref vb vss vss sg13_lv_nmos w=1.6u l=0.13u pre_layout=0
X14 vss vb ref vss sg13_lv_nmos w=1.6u l=0.13u pre_layout=0
C0 x dr 1.2f
C1 x vss 0.8f
.ends venla_core
"""

# ST drawn only with its drain on s: no finger whose capacitances read as ST's
ST_ALL_FLIPPED = """.subckt venla_core gm ga s dr vb va vcas vss
xmt x gm s vss sg13_lv_nmos w=80u l=0.13u ng=50
xst s ga x vss sg13_lv_nmos w=160u l=0.13u ng=80
xmc dr vcas x vss sg13_lv_nmos w=800u l=0.13u ng=200
.ends venla_core
"""

# a sink candidate: an rppd from x to vss after CTs, and a 0.18 um Mcas
SINK = SCHEMATIC.replace(
    "xmc dr vcas x vss sg13_lv_nmos w=800u l=0.13u ng=200",
    "xmc dr vcas x vss sg13_lv_nmos w=1232u l=0.18u ng=308").replace(
    "xcs va va vss vss sg13_lv_nmos w=16u l=0.13u ng=8\n",
    "xcs va va vss vss sg13_lv_nmos w=16u l=0.13u ng=8\nxxsink x vss vss rppd w=4u l=10u\n")
