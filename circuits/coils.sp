* ==========================================================================
* coils.sp  three-winding transformer, Lg and Le, lumped
* ==========================================================================

* Lumped coupled-inductor model with Q = 12 at 28 GHz, as series resistance
* wL/Q fixed at 28 GHz. Secondary 2 is tuned low and secondary 3 high, and
* k23 = 0, which places three poles and two zeros in Z11 (the three-winding
* transformer paper, Section II, equations (3) and (4)).

.subckt coils gin gbase emit p1 p2 p2c p3 p3c vdd vss

* Values come from a search over lg, le, l1, l2, l3 and the port 2 and
* port 3 tank capacitors, at typ and slow_hot together. It aimed at flat
* wideband gain, S11 under -10.5 dB, low band 13.5 dB down at 30 GHz and
* high band within 1 dB of wideband at 30 GHz; the sp bench gives the
* figures reached. Port 1 carries no tank capacitor beyond its
* devices, so L1 is larger than a tuned primary would be.
.param q=12 f0=28e9
.param lg=188p le=61p l1=900p l2=520p l3=100p k12=0.5 k13=0.5

* input coils
lg    gin    lgr    {lg}
rlg   lgr    gbase  {6.2831853*f0*lg/q}
le    emit   ler    {le}
rle   ler    vss    {6.2831853*f0*le/q}

* primary, cold end on vdd
l1    p1     l1r    {l1}
rl1   l1r    vdd    {6.2831853*f0*l1/q}

* secondaries, cold ends carry the gm_low and gm_high bias
l2    p2     l2r    {l2}
rl2   l2r    p2c    {6.2831853*f0*l2/q}
l3    p3     l3r    {l3}
rl3   l3r    p3c    {6.2831853*f0*l3/q}

* coupling, secondaries not coupled to each other
k12   l1     l2     {k12}
k13   l1     l3     {k13}

.ends coils
