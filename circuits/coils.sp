* ==========================================================================
* coils.sp  three-winding transformer, Lg and Le, lumped
* ==========================================================================

* Lumped coupled-inductor model with Q = 12 at 28 GHz, as series resistance
* wL/Q fixed at 28 GHz. Secondary 2 is tuned low and secondary 3 high, and
* k23 = 0, which places three poles and two zeros in Z11 (the three-winding
* transformer paper, Section II, equations (3) and (4)).

.subckt coils gin gbase emit p1 p2 p2c p3 p3c vdd vss

* l1, l2, l3, k12, k13 and the three tank capacitors come from a search at
* all four corners, with the ports' device admittances taken from the
* transistor circuit and the load solved as a linear network, each point
* also with 12 fF more on every port for the drawn core. It aimed at the
* highest least wideband gain with at most 3 dB of ripple, low band 13 dB
* down at 30 GHz and high band within 1.5 dB of wideband at 30 GHz; the sp
* bench gives the figures reached. Port 1 carries about 230 fF of device
* capacitance (gm_main through Cc, Q2), so a tuned primary would need
* under 150 pH, and the search kept L1 near a choke and let the
* secondaries shape the band.
.param q=12 f0=28e9
.param lg=188p le=61p l1=1400p l2=390p l3=170p k12=0.3 k13=0.4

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
