blocknetcap reference run of {cell} from {related_pin} to {output} {edge} at {corner} through a wire
* every point alters the pin waveforms and the transient window of this deck, and the wire and the
* receiver stay as loaded

.lib {models} {section}
.include {netlist}
.temp {celsius}

{wire_subckt}

vsupply vdd 0 {volts}
vground vss 0 0
{sources}

{instance}
xwire {output_node} {wire_end} {wire_name}
creceiver {wire_end} 0 {receiver}

.tran {step} {stop} 0 {step}
.end
