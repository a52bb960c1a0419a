* ==========================================================================
* output_buffer.sp  emitter follower into the mixer input
* ==========================================================================

.subckt output_buffer outc rfout ib_buf vdd vss

* follower
* series base resistor damps the negative input resistance that a
* follower into a capacitive load shows above 40 GHz
xrb    outc   efb    vss    rppd  w=6u  l=0.7u
* one Nx 10 device at 8 mA (12.7 mA/um2, fT near 300 GHz) keeps its
* base-collector capacitance off the load node
xqef   vdd    efb    efe    vss   npn13G2  Nx=10

* sink, 40:1 from 200 uA
* sg13_hv NMOS because it sees about 1.8 V in power-down, where an npn
* would pass its 1.6 V limit
xmref  ib_buf ib_buf vss    vss   sg13_hv_nmos  w=3.75u  l=0.45u  ng=1
+ as=1.28p  ad=1.28p  ps=8.18u  pd=8.18u
xmsink efe    ib_buf vss    vss   sg13_hv_nmos  w=150u   l=0.45u  ng=20
+ as=25.5p  ad=22.5p  ps=168u   pd=165u

* output coupling
* 0.5 pF, 0.8 dB more gain than 0.25 pF at every frequency in band; the
* charge that the sink must move at wake is about 0.4 pC, 50 ns at 8 mA
xcout  efe    rfout  cap_cmim  w=18.3u  l=18.3u

.ends output_buffer
