blocknetcap reference run of {cell} from {related_pin} to {output} {edge} at {corner}
* every point alters the pin waveforms, the load and the transient window of this deck

.lib {models} {section}
.include {netlist}
.temp {celsius}

vsupply vdd 0 {volts}
vground vss 0 0
{sources}

{instance}
cload {output_node} 0 {load}

.tran {step} {stop} 0 {step}
.end
