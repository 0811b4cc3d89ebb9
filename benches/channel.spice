* The channel as the benches that start at rest see it

Xch in x1 x8 vcm vref1 vref8 vtau iref vdd 0 ilmint_channel

* REST LEVELS
* Newton starts here, because at some crossings (ff, 1.98 V, -40 C, high passives)
* it otherwise fails and ngspice falls back to a transient operating point.
.nodeset v(xch.int)=0.3 v(xch.sum)=0.3 v(xch.vplus)=0.3 v(x1)=1.3 v(x8)=1.3
