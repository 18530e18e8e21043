# Trim start points near 8.0 GHz at each corner: where the conv bench's trim
# closed on the extracted core with the via arrays (signoff sim
# signoff/gablo.toml conv --corner NAME). The crossings, run outside CI by
# make crossings, start near the point of the corner whose band theirs is
# nearest, with two exceptions. At the fast corner's point the ss_bcs LO runs
# at 8.27 GHz, where the solver's wander stopped the trim, so ss_bcs starts
# from code 3 (7.99 GHz there). ff_wcs starts near 8.0 GHz in code 1, where
# its trim closes in one run.
#
# A crossing can also have a start for another LO target, under the key
# "NAME@GHZ". ff_wcs starts its 8.5 GHz trim high in code 0 (8.42 GHz
# there), because from code 1 the trim spent its eight runs reaching the
# flat top of code 0, and its 8.0 GHz trim from there stepped through code
# 0 near vtune 0.53 V, where the LO drifted by 1.0 MHz.
dict create \
    typical    {code 1 x 0.465} \
    slow       {code 1 x 0.512} \
    fast       {code 2 x 0.598} \
    ss_hot     {code 1 x 0.501} \
    ff_hot_low {code 2 x 0.587} \
    ss_bcs     {code 3 x 0.587} \
    ff_wcs     {code 1 x 0.706} \
    ff_wcs@8.5 {code 0 x 0.7}
