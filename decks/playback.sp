blocknetcap playback of one wire as a pi ladder driven by a voltage step
* vsense carries the wire's current into its positive node, so the integral of
* i(vsense) up to the stop time is the charge the wire draws

vdrive drive 0 {step}
rsource drive source {source_ohm}
vsense source near 0

{ladder}

.tran {print_step} {stop}
.end
