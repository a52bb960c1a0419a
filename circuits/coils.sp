* ==========================================================================
* coils.sp  three-winding transformer, Lg and Le, lumped
* ==========================================================================

* Lumped coupled-inductor model with Q = 12 at 28 GHz, as series resistance
* wL/Q fixed at 28 GHz. Secondary 2 is tuned low and secondary 3 high, and
* k23 = 0, which places three poles and two zeros in Z11 (the three-winding
* transformer paper, Section II, equations (3) and (4)).

.subckt coils gin gbase emit p1 p1c p2 p2c p3 p3c vss

* The core pins are the reference plane: the drawn leads between them and
* these coils are in build/layout/lna_core_leads.sp.
*
* l1, l2, l3, k12 and k13 come from a search at all four corners on the
* earlier channel-routed core, with the ports' admittances taken from the
* transistor circuit and the load solved as a linear network. It aimed at
* the highest least wideband gain with low band 13 dB down and high band
* within 1.5 dB of wideband at 30 GHz, and no gain peak below the band. With
* its lead, 100 pH tunes port 1's device capacitance into the band, and the
* high secondary sits near 29 GHz. The low secondary is tuned far below the
* band, so low band is weak below 26 GHz. lg and le were set again on the
* drawn RF core with its leads, for noise figure and S11 at slow_hot.
.param q=12 f0=28e9
.param lg=250p le=30p l1=100p l2=1200p l3=129p k12=0.25 k13=0.29

* input coils
lg    gin    lgr    {lg}
rlg   lgr    gbase  {6.2831853*f0*lg/q}
le    emit   ler    {le}
rle   ler    vss    {6.2831853*f0*le/q}

* primary, cold end on the core's decoupled p1c
l1    p1     l1r    {l1}
rl1   l1r    p1c    {6.2831853*f0*l1/q}

* secondaries, cold ends carry the gm_low and gm_high bias
l2    p2     l2r    {l2}
rl2   l2r    p2c    {6.2831853*f0*l2/q}
l3    p3     l3r    {l3}
rl3   l3r    p3c    {6.2831853*f0*l3/q}

* coupling, secondaries not coupled to each other
k12   l1     l2     {k12}
k13   l1     l3     {k13}

.ends coils
