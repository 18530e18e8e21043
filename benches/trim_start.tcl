# Trim start points: bank code and vtune near 8.0 GHz at each corner
dict create \
    typical {code 2 x 0.55} \
    slow    {code 2 x 0.56} \
    fast    {code 2 x 0.56}
