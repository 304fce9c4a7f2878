* memory cell write, hold and read-back on the schematic netlist
.lib {models} {section}
.temp {temp}
.include {netlist}
.param vdd={vdd} vbus={vbus} ib={bias} i0={branch} gma={gma} gcg={gcg}
.option reltol=1e-4
Vdd vdd 0 {{vdd}}
Vvbus vbus 0 {{vbus}}
Vhold hold 0 {{vbus}}
Vcmp cmp 0 {{vbus}}

* bias lines, mirrored from ideal currents as the bank's bias block will
Ibp bp 0 {{ib}}
Xbias_diode bp bp vdd vdd {bias_model} w={bias_w} l={bias_l} m={bias_m}
Inc vdd nc {{i0}}
Xcascode_diode nc nc 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4
Vpc_drop vdd pc_top 0.40
Xcascode_p_diode pc pc pc_top vdd {cascode_model} w={cascode_w} l={cascode_l}
Ipc pc 0 {{i0}}

* Stand-in for the shared input stage: the bus sees a conductance gcg to Vbus, and the
* bus error is passed as two complementary currents into diodes of the branch's devices.
Gin bus 0 bus vbus {{gcg}}
Bap ap 0 I = {{i0}}*exp(min(max(gma*(v(bus)-v(vbus))/i0, -4), 3))
Xap_diode ap ap vdd vdd {source_model} w={source_w} l={source_l}
Ban vdd an I = {{i0}}*exp(min(max(-gma*(v(bus)-v(vbus))/i0, -4), 3))
Xan_diode an an 0 0 {sink_model} w={sink_w} l={sink_l}

* bus load, written current and meter
Cbus bus 0 {cbus}
Iin vdd bus PWL({input})
Vmeter meter 0 {{vbus}}
Smeter bus meter meter_on 0 meter_switch
.model meter_switch sw vt=0.9 vh=0 ron=1 roff=1e12
Vmeter_on meter_on 0 PWL({meter})

Xdut vdd 0 bus hold cmp bp ap an nc pc w_n f_n b_n h_n c_n memory_cell
Vw w_n 0 PWL({write})
Vf f_n 0 PWL({freeze})
Vb b_n 0 PWL({busside})
Vh h_n 0 PWL({hold})
Vc c_n 0 {{vdd}}

.control
set num_threads=1
tran 10p {stop}
{measures}
.endc
.end
