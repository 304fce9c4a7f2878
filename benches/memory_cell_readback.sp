* memory cell write, hold and read-back at one signoff corner
.include {header}
.include {netlist}
.param vbus={vbus} ib={bias} i0={branch} gma={gma} gcg={gcg}
* At reltol=1e-4 the read-back error moved by 0.26 % of 2R between step limits of 5 and 100 ps (schematic,
* ff_cold), so the tolerance is tightened rather than the step limit.
.option reltol=1e-5
Vdd vdd 0 {{vdd}}
Vvbus vbus 0 {{vbus}}
Vhold hold 0 {{vbus}}
Vcmp cmp 0 {{vbus}}

* bias lines, mirrored from ideal currents as the bank's bias block will
Ibp bp 0 {{ib}}
Xbias_diode bp bp vdd vdd {bias_card}
Inc vdd nc {{i0}}
Xnc_diode nc nc 0 0 {nc_card}

* Stand-in for the shared input stage: the bus sees a conductance gcg to Vbus, and the bus error
* is passed as two complementary currents into replicas of the branch's two halves, each with its
* cascode, so that the replicas and the branch see the same drain voltages.
Gin bus 0 bus vbus {{gcg}}
Bap ap 0 I = {{i0}}*exp(min(max(gma*(v(bus)-v(vbus))/i0, -{ap_limit}), {ap_limit}))*min(max(v(ap)/0.05, 0), 1)
Xap_cascode ap pcr apm vdd {cascode_p_card}
Xap_source apm ap vdd vdd {source_card}
Xpc_diode pcr pcr vdd vdd {cascode_diode_card}
Xpc_bias pcr nc 0 0 {cascode_bias_card}
Ban vdd an I = {{i0}}*exp(min(max(-gma*(v(bus)-v(vbus))/i0, -{an_limit}), {an_limit}))*min(max((v(vdd)-v(an))/0.05, 0), 1)
Xan_cascode an nc anm 0 {cascode_n_card}
Xan_sink anm an 0 0 {sink_card}

* bus load and written current
Cbus bus 0 {cbus}
Iin vdd bus PWL({input})

* meter
Vmeter meter 0 {{vbus}}
Smeter bus meter meter_on 0 meter_switch
.model meter_switch sw vt=0.9 vh=0 ron=1 roff=1e12
Vmeter_on meter_on 0 PWL({meter})

Xdut vdd 0 bus hold cmp bp ap an nc f_n b_n h_n c_n memory_cell
Vf f_n 0 PWL({freeze})
Vb b_n 0 PWL({busside})
Vh h_n 0 PWL({hold})
Vc c_n 0 {{vdd}}

.control
set num_threads=1
tran {step} {stop} 0 {step}
{measures}
rusage all
.endc
.end
