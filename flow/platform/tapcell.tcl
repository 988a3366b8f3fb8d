cut_rows

# Taps stand at most tap_distance apart in a row, the figure that `amber-arbiter template` prints, and each
# row's ends get a tap. tapcell puts an inner row's taps twice its -distance apart, offset by half that
# spacing from the rows above and below, so it is given half the figure.
set tap_distance 38.08
tapcell -distance [expr {$tap_distance / 2}] -tapcell_master tap -endcap_master tap
