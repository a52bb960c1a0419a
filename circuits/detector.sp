* ==========================================================================
* detector.sp  square-law RF power detector with matched reference
* ==========================================================================

.subckt detector rf det_out det_ref det_int ib vdd vss

* --------------------------------------------------------------------------
* Mirror reference
* --------------------------------------------------------------------------

* 11 units take ib, so each 16-unit branch carries 145 uA
xqmirror1           ib                    ib                    vss                   vss  npn13G2  Nx=1
xqmirror2           ib                    ib                    vss                   vss  npn13G2  Nx=1
xqmirror3           ib                    ib                    vss                   vss  npn13G2  Nx=1
xqmirror4           ib                    ib                    vss                   vss  npn13G2  Nx=1
xqmirror5           ib                    ib                    vss                   vss  npn13G2  Nx=1
xqmirror6           ib                    ib                    vss                   vss  npn13G2  Nx=1
xqmirror7           ib                    ib                    vss                   vss  npn13G2  Nx=1
xqmirror8           ib                    ib                    vss                   vss  npn13G2  Nx=1
xqmirror9           ib                    ib                    vss                   vss  npn13G2  Nx=1
xqmirror10          ib                    ib                    vss                   vss  npn13G2  Nx=1
xqmirror11          ib                    ib                    vss                   vss  npn13G2  Nx=1
xcmirror            ib                    vss                   cap_cmim  w=20u  l=20u

* --------------------------------------------------------------------------
* Cascode bias
* --------------------------------------------------------------------------

* the diode runs at the cascodes' current density, so the PTAT drop across
* xrheadroom reappears as the collector-emitter voltage of the square-law units
xqbias              mirror_gate           ib                    vss                   vss  npn13G2  Nx=1
xmpdiode            mirror_gate           mirror_gate           vdd                   vdd  sg13_hv_pmos  w=4u  l=2u  ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xmpsource           cascode_bias          mirror_gate           vdd                   vdd  sg13_hv_pmos  w=4u  l=2u  ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xrheadroom          cascode_bias          cascode_diode         vss                   rppd  w=0.5u  l=95u
xqcasdiode          cascode_diode         cascode_diode         vss                   vss  npn13G2  Nx=1
xccascode           cascode_bias          vss                   cap_cmim  w=20u  l=20u

* --------------------------------------------------------------------------
* Signal branch
* --------------------------------------------------------------------------

xctap               rf                    base_signal           cap_cmim  w=5.1u  l=5.1u
xrbase_signal       ib                    base_signal           vss                   rppd  w=0.5u  l=3u
xqsignal1           collector_signal      base_signal           vss                   vss  npn13G2  Nx=1
xqsignal2           collector_signal      base_signal           vss                   vss  npn13G2  Nx=1
xqsignal3           collector_signal      base_signal           vss                   vss  npn13G2  Nx=1
xqsignal4           collector_signal      base_signal           vss                   vss  npn13G2  Nx=1
xqsignal5           collector_signal      base_signal           vss                   vss  npn13G2  Nx=1
xqsignal6           collector_signal      base_signal           vss                   vss  npn13G2  Nx=1
xqsignal7           collector_signal      base_signal           vss                   vss  npn13G2  Nx=1
xqsignal8           collector_signal      base_signal           vss                   vss  npn13G2  Nx=1
xqsignal9           collector_signal      base_signal           vss                   vss  npn13G2  Nx=1
xqsignal10          collector_signal      base_signal           vss                   vss  npn13G2  Nx=1
xqsignal11          collector_signal      base_signal           vss                   vss  npn13G2  Nx=1
xqsignal12          collector_signal      base_signal           vss                   vss  npn13G2  Nx=1
xqsignal13          collector_signal      base_signal           vss                   vss  npn13G2  Nx=1
xqsignal14          collector_signal      base_signal           vss                   vss  npn13G2  Nx=1
xqsignal15          collector_signal      base_signal           vss                   vss  npn13G2  Nx=1
xqsignal16          collector_signal      base_signal           vss                   vss  npn13G2  Nx=1
xqcascode_signal1   det_int               cascode_bias          collector_signal      vss  npn13G2  Nx=8
xqcascode_signal2   det_int               cascode_bias          collector_signal      vss  npn13G2  Nx=8
xrload_signal       vdd                   det_int               vss                   rsil  w=0.5u  l=250u
xcfilter_signal     det_int               vdd                   cap_cmim  w=26u  l=26u
xrpin_signal        det_int               det_out               vss                   rhigh  w=0.5u  l=68u

* --------------------------------------------------------------------------
* Reference branch
* --------------------------------------------------------------------------

xrbase_reference    ib                    base_reference        vss                   rppd  w=0.5u  l=3u
xqreference1        collector_reference   base_reference        vss                   vss  npn13G2  Nx=1
xqreference2        collector_reference   base_reference        vss                   vss  npn13G2  Nx=1
xqreference3        collector_reference   base_reference        vss                   vss  npn13G2  Nx=1
xqreference4        collector_reference   base_reference        vss                   vss  npn13G2  Nx=1
xqreference5        collector_reference   base_reference        vss                   vss  npn13G2  Nx=1
xqreference6        collector_reference   base_reference        vss                   vss  npn13G2  Nx=1
xqreference7        collector_reference   base_reference        vss                   vss  npn13G2  Nx=1
xqreference8        collector_reference   base_reference        vss                   vss  npn13G2  Nx=1
xqreference9        collector_reference   base_reference        vss                   vss  npn13G2  Nx=1
xqreference10       collector_reference   base_reference        vss                   vss  npn13G2  Nx=1
xqreference11       collector_reference   base_reference        vss                   vss  npn13G2  Nx=1
xqreference12       collector_reference   base_reference        vss                   vss  npn13G2  Nx=1
xqreference13       collector_reference   base_reference        vss                   vss  npn13G2  Nx=1
xqreference14       collector_reference   base_reference        vss                   vss  npn13G2  Nx=1
xqreference15       collector_reference   base_reference        vss                   vss  npn13G2  Nx=1
xqreference16       collector_reference   base_reference        vss                   vss  npn13G2  Nx=1
xqcascode_reference1 reference_out         cascode_bias          collector_reference   vss  npn13G2  Nx=8
xqcascode_reference2 reference_out         cascode_bias          collector_reference   vss  npn13G2  Nx=8
xrload_reference    vdd                   reference_out         vss                   rsil  w=0.5u  l=250u
xcfilter_reference  reference_out         vdd                   cap_cmim  w=26u  l=26u
xrpin_reference     reference_out         det_ref               vss                   rhigh  w=0.5u  l=68u

.ends detector
