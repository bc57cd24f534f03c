blocknetcap input capacitance of {cell} pin {pin} at {corner}
* the pin is driven up and down while the other inputs hold a state in which no output moves

.lib {models} {section}
.include {netlist}
.temp {celsius}

vsupply vdd 0 {volts}
vground vss 0 0
{sources}

{instance}

.tran {step} {stop} 0 {step}
.end
