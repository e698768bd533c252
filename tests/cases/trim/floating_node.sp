code divider with a node that has no DC path
vsup sup 0 dc 3.3
rsup sup vref 10k
rtemp vref 0 1k tc1=3e-3
ifloat 0 float 1m
cfloat float 0 1p
