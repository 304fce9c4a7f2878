* memory_cell on ihp-sg13g2: written by slicetile from its generator

.subckt memory_cell_branch_sink d g s b
Xm0 d g s b sg13_lv_nmos w=8u l=0.5u m=1
.ends memory_cell_branch_sink

.subckt memory_cell_branch_cascode d g s b
Xm0 d g s b sg13_lv_nmos w=2u l=0.13u m=1
.ends memory_cell_branch_cascode

.subckt memory_cell_transconductor d g s b
Xm0 d g s b sg13_lv_nmos w=0.4u l=0.5u m=1
.ends memory_cell_transconductor

.subckt memory_cell_cascode_bias d g s b
Xm0 d g s b sg13_lv_nmos w=0.15u l=0.35u m=1
.ends memory_cell_cascode_bias

.subckt memory_cell_bias_source d g s b
Xm0 d g s b sg13_lv_pmos w=8u l=1u m=2
.ends memory_cell_bias_source

.subckt memory_cell_bus_switch d g s b
Xm0 d g s b sg13_lv_pmos w=1u l=0.13u m=1
.ends memory_cell_bus_switch

.subckt memory_cell_hold_switch d g s b
Xm0 d g s b sg13_lv_pmos w=1u l=0.13u m=1
.ends memory_cell_hold_switch

.subckt memory_cell_compare_switch d g s b
Xm0 d g s b sg13_lv_pmos w=1u l=0.13u m=1
.ends memory_cell_compare_switch

.subckt memory_cell_branch_cascode_p d g s b
Xm0 d g s b sg13_lv_pmos w=3u l=0.15u m=1
.ends memory_cell_branch_cascode_p

.subckt memory_cell_branch_source d g s b
Xm0 d g s b sg13_lv_pmos w=6u l=0.3u m=1
.ends memory_cell_branch_source

.subckt memory_cell_dump_switch d g s b
Xm0 d g s b sg13_lv_pmos w=1u l=0.13u m=1
.ends memory_cell_dump_switch

.subckt memory_cell_cascode_diode d g s b
Xm0 d g s b sg13_lv_pmos w=0.6u l=0.3u m=1
.ends memory_cell_cascode_diode

.subckt memory_cell_cascode_off d g s b
Xm0 d g s b sg13_lv_pmos w=2u l=0.13u m=1
.ends memory_cell_cascode_off

.subckt memory_cell_sink_off d g s b
Xm0 d g s b sg13_lv_pmos w=8u l=0.13u m=1
.ends memory_cell_sink_off

.subckt memory_cell_cstore c0 c1
Xcap c0 c1 cap_cmim w=15.225u l=15.225u
.ends memory_cell_cstore

.subckt memory_cell_rstore r0 r1 b
Xres r0 r1 b rhigh w=0.5u l=1.135u
.ends memory_cell_rstore

.subckt memory_cell vdd vss bus hold cmp bp ap an nc f_n b_n h_n c_n
Xbranch_sink s an vss vss memory_cell_branch_sink
Xbranch_cascode g nc s vss memory_cell_branch_cascode
Xtransconductor d g vss vss memory_cell_transconductor
Xcascode_bias pcg nc vss vss memory_cell_cascode_bias
Xbias_source d bp vdd vdd memory_cell_bias_source
Xbus_switch d b_n bus vdd memory_cell_bus_switch
Xhold_switch d h_n hold vdd memory_cell_hold_switch
Xcompare_switch d c_n cmp vdd memory_cell_compare_switch
Xbranch_cascode_p g pcg pq vdd memory_cell_branch_cascode_p
Xbranch_source pq ap vdd vdd memory_cell_branch_source
Xdump_switch hold f_n pq vdd memory_cell_dump_switch
Xcascode_diode pcg pcg vdd vdd memory_cell_cascode_diode
Xcascode_off pcg f_n pq vdd memory_cell_cascode_off
Xsink_off s f_n hold vdd memory_cell_sink_off
Xcstore store vss memory_cell_cstore
Xrstore store g vss memory_cell_rstore
.ends memory_cell
