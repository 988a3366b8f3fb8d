# Written from the template document "The amber_a8t template", sections Site and rows, Rails, Wells and implants, Taps.
# Not taken from the tool's intent files. Lengths are in um.

# The document names no GDS layers. These are the kit's, from its KLayout layer properties.
[layers]
boundary = "189/4"  # prBoundary.boundary
metal1 = "8/0"
nwell = "31/0"
psd = "14/0"

[site]
width = 0.48
height = 3.36

[rails]
vss = [-0.15, 0.15]
vdd = [3.21, 3.51]
# Metal1 that joins no rail stays within these
free_metal1 = [0.33, 3.03]

[nwell]
y = [1.62, 3.37]
past_each_side = 0.135

# A cell's kind follows from its LEF CLASS. Every pSD band spans the cell's width.

[kinds.device]
classes = ["CORE", "CORE TIEHIGH", "CORE TIELOW"]
psd_bands = [[1.62, 3.36]]

# fill1 has no device but still carries the band
[kinds.fill]
classes = ["CORE SPACER"]
psd_bands = [[1.62, 3.36]]
absent_layers = ["1/0", "5/0"]  # Activ, GatPoly

# No band over the p band, pSD over the p tie and a strip along the upper edge
[kinds.tap]
classes = ["CORE WELLTAP"]
sites = 2
psd_bands = [[0.27, 0.63], [3.05, 3.36]]
