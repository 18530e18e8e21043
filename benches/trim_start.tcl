# Trim start points near 8.0 GHz at each corner: where the conv bench's trim
# closed on the schematic (signoff sim signoff/gablo.toml conv --corner NAME)
dict create \
    typical {code 1 x 0.434} \
    slow    {code 1 x 0.480} \
    fast    {code 2 x 0.581}
