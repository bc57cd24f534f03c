blocknetcap reference run of {cell} from {related_pin} to {output} {edge} at {corner} through a wire to a receiving cell
* every point alters the pin waveforms and the transient window of this deck, and the wire and the
* receiving cell stay as loaded. The receiver's clock is tied low and its reset high, so it holds
* its state, and its outputs are left open

.lib {models} {section}
.include {netlist}
.temp {celsius}

{wire_subckt}

vsupply vdd 0 {volts}
vground vss 0 0
{sources}

{instance}
xwire {output_node} {wire_end} {wire_name}
{receiver_instance}

.tran {step} {stop} 0 {step}
.end
