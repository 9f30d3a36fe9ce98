* ------------------------------------------------------------------------------
* passives.spice  Lumped coils and centre-tapped transformer
* ------------------------------------------------------------------------------
* Every winding is an inductance with a series resistance that gives Q = 10 at
* 5.25 GHz and 27 C. The resistance follows the metal, tc1 = 3.9e-3/K, so the
* coils lose Q when hot.

.param passive_omega = {2*3.14159265358979*5.25e9}
.param passive_tc1   = 3.9e-3

* ------------------------------------------------------------------------------
* Single coil
* ------------------------------------------------------------------------------
.subckt coil a b l=1n
lcoil   a     mid   {l}
rcoil   mid   b     r={passive_omega*l/10} tc1={passive_tc1}
.ends coil

* ------------------------------------------------------------------------------
* Transformer, 2:1, secondary centre-tapped
* ------------------------------------------------------------------------------
* Primary p1 to p2 carries l1. The secondary runs sa to centre tap ct to sb,
* total inductance l1/4 end to end. The halves couple to each other at 0.5 and
* to the primary at 0.606, which gives k = 0.7 from primary to whole secondary.
.subckt transformer p1 p2 sa ct sb l1=2n
.param l2       = {l1/4}
.param khalves  = 0.5
.param lhalf    = {l2/(2*(1+khalves))}
.param kprimary = {0.7*sqrt((1+khalves)/2)}

* primary
lprimary  p1     pmid   {l1}
rprimary  pmid   p2     r={passive_omega*l1/10} tc1={passive_tc1}

* secondary halves
lhalfa    sa     amid   {lhalf}
rhalfa    amid   ct     r={passive_omega*l2/20} tc1={passive_tc1}
lhalfb    ct     bmid   {lhalf}
rhalfb    bmid   sb     r={passive_omega*l2/20} tc1={passive_tc1}

* couplings
khalves   lhalfa    lhalfb   {khalves}
kprima    lprimary  lhalfa   {kprimary}
kprimb    lprimary  lhalfb   {kprimary}
.ends transformer

* ------------------------------------------------------------------------------
* Transformer with a notch winding
* ------------------------------------------------------------------------------
* The transformer above with a third winding w1 to w2 of inductance lw, coupled
* to the whole secondary by kw and to the primary by kpw. Each secondary half
* takes kw scaled as the primary's coupling is, so that kw holds end to end.
.subckt transformer3 p1 p2 sa ct sb w1 w2 l1=2n lw=0.5n kw=0.7 kpw=0.5
.param l2       = {l1/4}
.param khalves  = 0.5
.param lhalf    = {l2/(2*(1+khalves))}
.param kprimary = {0.7*sqrt((1+khalves)/2)}
.param knotch   = {kw*sqrt((1+khalves)/2)}

* primary
lprimary  p1     pmid   {l1}
rprimary  pmid   p2     r={passive_omega*l1/10} tc1={passive_tc1}

* secondary halves
lhalfa    sa     amid   {lhalf}
rhalfa    amid   ct     r={passive_omega*l2/20} tc1={passive_tc1}
lhalfb    ct     bmid   {lhalf}
rhalfb    bmid   sb     r={passive_omega*l2/20} tc1={passive_tc1}

* notch winding
lnotch    w1     wmid   {lw}
rnotch    wmid   w2     r={passive_omega*lw/10} tc1={passive_tc1}

* couplings
khalves   lhalfa    lhalfb   {khalves}
kprima    lprimary  lhalfa   {kprimary}
kprimb    lprimary  lhalfb   {kprimary}
knotcha   lnotch    lhalfa   {knotch}
knotchb   lnotch    lhalfb   {knotch}
knotchp   lnotch    lprimary {kpw}
.ends transformer3
