# ======================================================================
# rules_garbled.toml   Rule table with a comma missing
# ======================================================================
#
# Lengths in um. Each rule is named as the deck that checks it names it:
# "klayout" is the kit's sky130A_mr.drc, "magic" the kit's sky130A.tech,
# and "periphery" a rule of the SKY130 periphery rules that neither deck
# checks. A spacing carries a preferred value, used wherever the row has
# room for it.

[grid]
dbu           = 0.001
manufacturing = 0.005

# ----------------------------------------------------------------------
# Layers: kit name = [GDS layer, datatype]
# ----------------------------------------------------------------------

[layer]
nwell       = [64, 20]
diff        = [65, 20]
tap         = [65, 44]
poly        = [66, 20]
licon1      = [66, 44]
li1         = [67, 20]
mcon        = [67, 44]
met1        = [68, 20]
via         = [68, 44]
met2        = [69, 20]
nsdm        = [93, 44]
psdm        = [94, 20]
hvtp        = [78, 44]
npc         = [95, 20]
prboundary  = [235, 4]
nwell_label = [64, 5]
pwell_label = [64, 59]
li1_label   = [67, 5]
met1_label  = [68, 5]
met2_label  = [69, 5]
nwell_pin   = [64, 16]
pwell_pin   = [122, 16]
met1_pin    = [68, 16]

# ----------------------------------------------------------------------
# Cut sizes (square, exact)
# ----------------------------------------------------------------------

[cut]
licon1 = { rule = "licon.3",  deck = "klayout", size = 0.17 }
mcon   = { rule = "ct.1_a",   deck = "klayout", size = 0.17 }
via    = { rule = "via.1a_a", deck = "klayout", size = 0.15 }

# ----------------------------------------------------------------------
# Minimum widths
# ----------------------------------------------------------------------

[width]
nwell = { rule = "nwell.1",     deck = "klayout", min = 0.84 }
diff  = { rule = "difftap.1_a", deck = "klayout", min = 0.15 }
tap   = { rule = "difftap.1_c", deck = "klayout", min = 0.15 }
poly  = { rule = "poly.1a",     deck = "klayout", min = 0.15 }
li1   = { rule = "li.1",        deck = "klayout", min = 0.17 }
met1  = { rule = "m1.1",        deck = "klayout", min = 0.14 }
met2  = { rule = "m2.1",        deck = "klayout", min = 0.14 }
nsdm  = { rule = "nsdm.2",      deck = "klayout", min = 0.38 }
psdm  = { rule = "psdm.2",      deck = "klayout", min = 0.38 }
hvtp  = { rule = "hvtp.1",      deck = "klayout", min = 0.38 }
npc   = { rule = "npc.1",       deck = "klayout", min = 0.27 }

# ----------------------------------------------------------------------
# Spacings on one layer
# ----------------------------------------------------------------------

[space]
nwell  = { rule = "nwell.2a",  deck = "klayout", min = 1.27, preferred = 1.27 }
diff   = { rule = "difftap.3", deck = "klayout", min = 0.27, preferred = 0.30 }
poly   = { rule = "poly.2",    deck = "klayout", min = 0.21  preferred = 0.25 }
licon1 = { rule = "licon.2",   deck = "klayout", min = 0.17, preferred = 0.19 }
li1    = { rule = "li.3",      deck = "klayout", min = 0.17, preferred = 0.20 }
mcon   = { rule = "ct.2",      deck = "klayout", min = 0.19, preferred = 0.19 }
met1   = { rule = "m1.2",      deck = "klayout", min = 0.14, preferred = 0.17 }
via    = { rule = "via.2",     deck = "klayout", min = 0.17, preferred = 0.17 }
met2   = { rule = "m2.2",      deck = "klayout", min = 0.14, preferred = 0.17 }
nsdm   = { rule = "nsdm.1",    deck = "klayout", min = 0.38, preferred = 0.38 }
psdm   = { rule = "psdm.1",    deck = "klayout", min = 0.38, preferred = 0.38 }
hvtp   = { rule = "hvtp.2",    deck = "klayout", min = 0.38, preferred = 0.38 }
npc    = { rule = "npc.2",     deck = "klayout", min = 0.27, preferred = 0.27 }

# ----------------------------------------------------------------------
# Spacings between two layers: "a.b" is a to b
# ----------------------------------------------------------------------

[separation]
"poly.diff"        = { rule = "poly.4",      deck = "magic",     min = 0.075, preferred = 0.10 }
"poly.tap"         = { rule = "poly.5",      deck = "magic",     min = 0.055, preferred = 0.10 }
"licon1.gate"      = { rule = "licon.11",    deck = "magic",     min = 0.055, preferred = 0.075 }
"polylicon.diff"   = { rule = "licon.14",    deck = "magic",     min = 0.19,  preferred = 0.22 }
"polylicon.psdm"   = { rule = "licon.9",     deck = "periphery", min = 0.11,  preferred = 0.11 }
"licon1.npc"       = { rule = "licon.4",     deck = "klayout",   min = 0.09,  preferred = 0.10 }
"npc.gate"         = { rule = "npc.4",       deck = "periphery", min = 0.09,  preferred = 0.10 }
"ndiff.nwell"      = { rule = "diff/tap.9",  deck = "magic",     min = 0.34,  preferred = 0.34 }
"ptap.nwell"       = { rule = "diff/tap.11", deck = "magic",     min = 0.13,  preferred = 0.15 }

# ----------------------------------------------------------------------
# Enclosures: "outer.inner"; one_way holds on one of two adjacent sides
# ----------------------------------------------------------------------

[enclosure]
"diff.licon1" = { rule = "licon.5a",    deck = "magic",     min = 0.04,  one_way_rule = "licon.5c", one_way = 0.06 }
"tap.licon1"  = { rule = "licon.7",     deck = "magic",     min = 0.0,   one_way_rule = "licon.7",  one_way = 0.12 }
"poly.licon1" = { rule = "licon.8",     deck = "magic",     min = 0.05,  one_way_rule = "licon.8a", one_way = 0.08 }
"li1.licon1"  = { rule = "li.5",        deck = "klayout",   min = 0.0,   one_way_rule = "li.5",     one_way = 0.08 }
"met1.mcon"   = { rule = "791_m1.4",    deck = "klayout",   min = 0.03,  one_way_rule = "m1.5",     one_way = 0.06 }
"met1.via"    = { rule = "via.4a",      deck = "klayout",   min = 0.055, one_way_rule = "via.5a",   one_way = 0.085 }
"met2.via"    = { rule = "m2.4",        deck = "klayout",   min = 0.055, one_way_rule = "m2.5",     one_way = 0.085 }
"li1.mcon"    = { rule = "ct.4",        deck = "klayout",   min = 0.0 }
"npc.licon1"  = { rule = "licon.15",    deck = "periphery", min = 0.10 }
"nwell.pdiff" = { rule = "diff/tap.8",  deck = "magic",     min = 0.18 }
"nwell.ntap"  = { rule = "diff/tap.10", deck = "magic",     min = 0.18 }
"nsdm.diff"   = { rule = "nsd.5a",      deck = "periphery", min = 0.125 }
"psdm.diff"   = { rule = "psd.5a",      deck = "periphery", min = 0.125 }
"hvtp.pdiff"  = { rule = "hvtp.3",      deck = "periphery", min = 0.18 }

# ----------------------------------------------------------------------
# Extensions past a crossing layer
# ----------------------------------------------------------------------

[extension]
"poly.diff" = { rule = "poly.8", deck = "magic", min = 0.13, preferred = 0.15 }
"diff.poly" = { rule = "poly.7", deck = "magic", min = 0.25, preferred = 0.25 }

# ----------------------------------------------------------------------
# Minimum areas (um2)
# ----------------------------------------------------------------------

[area]
li1  = { rule = "li.6",    deck = "klayout", min = 0.0561 }
met1 = { rule = "m1.6",    deck = "klayout", min = 0.083 }
met2 = { rule = "m2.6",    deck = "klayout", min = 0.0676 }
tap  = { rule = "nsd.10b", deck = "magic",   min = 0.07011 }

# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------

[device]
nfet_01v8     = { well = "pwell", implant = "nsdm", threshold = "",     w_min = 0.42, l_min = 0.15 }
pfet_01v8_hvt = { well = "nwell", implant = "psdm", threshold = "hvtp", w_min = 0.42, l_min = 0.15 }

# ----------------------------------------------------------------------
# Row template
# ----------------------------------------------------------------------

[row]
site_name       = "unit"
site_width      = 0.48
height          = 3.33
rail_width      = 0.48
li1_rail_width  = 0.17
track_offset    = 0.185
track_pitch     = 0.37
pin_tracks      = [1, 7]
grid_offset     = 0.24
grid_pitch      = 0.48
nwell_bottom    = 1.605
nwell_overhang  = 0.19
implant_split   = 1.605
