* ==========================================================================
* mixer_load.sp  input model of the channel's mixer
* ==========================================================================

.subckt mixer_load in vss
rmix   in  vss  50
cmix   in  vss  40f
.ends mixer_load
