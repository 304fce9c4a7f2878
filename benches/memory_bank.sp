* memory bank write, park and read-back pattern at one signoff corner
.include {header}
.include {netlist}
.option reltol=1e-5
Vdd vdd 0 {{vdd}}
Vvbus vbus 0 {vbus}
Iibias vdd ibias {ibias}
* the bias source's output resistance; without it the first transient step fails on the extracted bank at tt
Ribias ibias 0 1e9

* comparator inputs, held at Vbus as the comparator blocks will
Vcmp_a cmp_a 0 {vbus}
Vcmp_b cmp_b 0 {vbus}

* written current, from a supply of its own so that it stays out of the bank's supply current
Vsource source 0 {{vdd}}
Iin source bus PWL({input})
Cbus bus 0 {cbus}

* meter at Vbus, switched onto the bus in the read states
Vmeter meter 0 {vbus}
Smeter bus meter meter_on 0 meter_switch
.model meter_switch sw vt=0.9 vh=0 ron=1 roff=1e12
Vmeter_on meter_on 0 PWL({meter})

Xdut vdd 0 vbus ibias bus cmp_a cmp_b {controls} memory_bank
{sources}

.control
set num_threads=1
tran {step} {stop} 0 {step}
{measures}
rusage all
.endc
.end
