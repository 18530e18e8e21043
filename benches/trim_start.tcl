# Trim start points near 8.0 GHz at each corner: where the conv bench's trim
# closed on the extracted core with the via arrays (signoff sim on a copy of
# signoff/gablo.toml, conv at each corner, layout of commit 32511a0). The crossings, run outside CI by make crossings,
# start from the corner whose band theirs is nearest, except ss_bcs: at the
# fast corner's point its LO runs at 8.27 GHz, where the solver's wander
# stopped the trim, so it starts from code 3 (7.99 GHz there).
dict create \
    typical    {code 1 x 0.456} \
    slow       {code 1 x 0.515} \
    fast       {code 2 x 0.596} \
    ss_hot     {code 1 x 0.501} \
    ff_hot_low {code 2 x 0.587} \
    ss_bcs     {code 3 x 0.587} \
    ff_wcs     {code 1 x 0.501}
