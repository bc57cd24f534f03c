blocknetcap playback of an RC net behind a linear driver
* node drive carries the ideal ramp, from whose threshold crossing the wire-end delay is measured;
* the last value of .tran caps the internal step of ngspice at the fixed step

{subckt}

vdrive drive 0 pwl(0 0 {ramp_seconds} {volts})
rsource drive near {source_ohm}
xnet near far {subckt_name}
creceiver far 0 {receiver_f}

.tran {step} {stop} 0 {step}
.end
