* ------------------------------------------------------------------------------
* resonator.spice  Cross-coupled NMOS negative-conductance pair
* ------------------------------------------------------------------------------
.subckt resonator tp tn tail vss

* cross-coupled pair
xmp     tp    tn    tail  vss  sg13_lv_nmos  w=60u  l=0.13u  ng=30    $ gm/ID 10 at 1.8 mA, 2 um fingers
xmn     tn    tp    tail  vss  sg13_lv_nmos  w=60u  l=0.13u  ng=30    $ separate instance for mismatch

.ends resonator
