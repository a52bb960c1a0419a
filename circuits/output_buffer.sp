* ==========================================================================
* output_buffer.sp  emitter follower into the mixer input
* ==========================================================================

.subckt output_buffer outc rfout ib_buf vdd vss

* follower
* series base resistor damps the negative input resistance that a
* follower into a capacitive load shows above 40 GHz
xrb    outc   efb    vss    rppd  w=6u  l=0.7u
* one Nx 10 device at 8.8 mA (14 mA/um2, fT near 300 GHz) keeps its
* base-collector capacitance off the load node
xqef   efc    efb    efe    vss   npn13G2  Nx=10

* collector feed
* The collector sits one drop of xrc below vdd, 0.32 V at fast_cold and
* 0.51 V at slow_hot. In deep compression the follower's emitter falls by
* the output swing while its base stays near vdd, and without the drop its
* Vce passes 1.6 V. The sink fixes the mean current, so the drop holds at
* any drive, and xcbp keeps the collector quiet at RF.
xrc    vdd    efc    vss    rppd  w=24u  l=4.95u
xcbp   efc    vss    cap_cmim  w=30u    l=30u

* sink, 44:1 from 200 uA
* sg13_hv NMOS because it sees about 1.8 V in power-down, where an npn
* would pass its 1.6 V limit
xmref  ib_buf ib_buf vss    vss   sg13_hv_nmos  w=3.75u  l=0.45u  ng=1
+ as=1.28p  ad=1.28p  ps=8.18u  pd=8.18u
xmsink efe    ib_buf vss    vss   sg13_hv_nmos  w=165u   l=0.45u  ng=22
+ as=28.05p ad=24.75p ps=184.8u pd=181.5u

* output coupling
* 0.5 pF, 0.8 dB more gain than 0.25 pF at every frequency in band; the
* charge that the sink must move at wake is about 0.4 pC, 45 ns at 8.8 mA
xcout  efe    rfout  cap_cmim  w=18.3u  l=18.3u

.ends output_buffer
