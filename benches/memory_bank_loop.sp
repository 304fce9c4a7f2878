* memory bank write loop in state 3: cell 3 written, cells 1 and 2 read onto the bus, cell 4 parked
.include {header}
.include {netlist}
.option reltol=1e-5
Vdd vdd 0 {{vdd}}
Vvbus vbus 0 {vbus}
Iibias vdd ibias {ibias}
* the bias source's output resistance; without it the first transient step fails on the extracted bank at tt
Ribias ibias 0 1e9
Vcmp_a cmp_a 0 {vbus}
Vcmp_b cmp_b 0 {vbus}
Vsource source 0 {{vdd}}
Iin source bus {input}
Cbus bus 0 {cbus}

Xdut vdd 0 vbus ibias bus cmp_a cmp_b {controls} memory_bank
{sources}

.control
set num_threads=1
{analysis}
.endc
.end
