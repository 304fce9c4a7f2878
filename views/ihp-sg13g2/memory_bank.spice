* memory_bank on ihp-sg13g2: written by slicetile from its generator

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

.subckt bank_stage_ap_diode d g s b
Xm0 d g s b sg13_lv_pmos w=6.75u l=0.3u m=1
.ends bank_stage_ap_diode

.subckt bank_stage_an_source d g s b
Xm0 d g s b sg13_lv_pmos w=8u l=1u m=4
.ends bank_stage_an_source

.subckt bank_stage_bp_diode d g s b
Xm0 d g s b sg13_lv_pmos w=8u l=1u m=1
.ends bank_stage_bp_diode

.subckt bank_stage_nc_source d g s b
Xm0 d g s b sg13_lv_pmos w=6u l=1u m=1
.ends bank_stage_nc_source

.subckt bank_stage_ap_mirror d g s b
Xm0 d g s b sg13_lv_nmos w=1u l=0.13u m=1
.ends bank_stage_ap_mirror

.subckt bank_stage_an_mirror d g s b
Xm0 d g s b sg13_lv_nmos w=3u l=0.13u m=1
.ends bank_stage_an_mirror

.subckt bank_stage_an_diode d g s b
Xm0 d g s b sg13_lv_nmos w=9u l=0.5u m=1
.ends bank_stage_an_diode

.subckt bank_stage_x_diode d g s b
Xm0 d g s b sg13_lv_nmos w=1.5u l=0.13u m=1
.ends bank_stage_x_diode

.subckt bank_stage_x_offset d g s b
Xm0 d g s b sg13_lv_nmos w=3.2u l=1u m=1
.ends bank_stage_x_offset

.subckt bank_stage_bp_mirror d g s b
Xm0 d g s b sg13_lv_nmos w=2.45u l=1u m=1
.ends bank_stage_bp_mirror

.subckt bank_stage_nc_diode d g s b
Xm0 d g s b sg13_lv_nmos w=0.15u l=1u m=1
.ends bank_stage_nc_diode

.subckt bank_stage_bias_diode d g s b
Xm0 d g s b sg13_lv_nmos w=2u l=1u m=1
.ends bank_stage_bias_diode

.subckt bank_stage_ota_tail d g s b
Xm0 d g s b sg13_lv_nmos w=1u l=1u m=1
.ends bank_stage_ota_tail

.subckt bank_stage_ota_in d g s b
Xm0 d g s b sg13_lv_nmos w=2u l=0.5u m=1
.ends bank_stage_ota_in

.subckt bank_stage_ota_feedback d g s b
Xm0 d g s b sg13_lv_nmos w=2u l=0.5u m=1
.ends bank_stage_ota_feedback

.subckt bank_stage_replica_diode d g s b
Xm0 d g s b sg13_lv_nmos w=1u l=0.5u m=1
.ends bank_stage_replica_diode

.subckt bank_stage_hold_sink d g s b
Xm0 d g s b sg13_lv_nmos w=1.5u l=1u m=1
.ends bank_stage_hold_sink

.subckt bank_stage_input_bias d g s b
Xm0 d g s b sg13_lv_pmos w=8u l=1u m=3
.ends bank_stage_input_bias

.subckt bank_stage_input_cg d g s b
Xm0 d g s b sg13_lv_pmos w=4u l=0.13u m=3
.ends bank_stage_input_cg

.subckt bank_stage_hold_shunt d g s b
Xm0 d g s b sg13_lv_pmos w=2u l=0.13u m=1
.ends bank_stage_hold_shunt

.subckt bank_stage_hold_cg d g s b
Xm0 d g s b sg13_lv_pmos w=2u l=0.13u m=1
.ends bank_stage_hold_cg

.subckt bank_stage_hold_push d g s b
Xm0 d g s b sg13_lv_pmos w=4u l=0.5u m=2
.ends bank_stage_hold_push

.subckt bank_stage_replica_cg d g s b
Xm0 d g s b sg13_lv_pmos w=2u l=0.13u m=1
.ends bank_stage_replica_cg

.subckt bank_stage_replica_source d g s b
Xm0 d g s b sg13_lv_pmos w=4u l=1u m=1
.ends bank_stage_replica_source

.subckt bank_stage_ota_load_diode d g s b
Xm0 d g s b sg13_lv_pmos w=2u l=1u m=1
.ends bank_stage_ota_load_diode

.subckt bank_stage_ota_load d g s b
Xm0 d g s b sg13_lv_pmos w=2u l=1u m=1
.ends bank_stage_ota_load

.subckt bank_stage_vcg_follower d g s b
Xm0 d g s b sg13_lv_nmos w=2u l=0.5u m=1
.ends bank_stage_vcg_follower

.subckt bank_stage_vcg_sink d g s b
Xm0 d g s b sg13_lv_nmos w=1u l=1u m=1
.ends bank_stage_vcg_sink

.subckt bank_stage_vcg_cap d g s b
Xm0 d g s b sg13_lv_pmos w=8u l=4u m=2
.ends bank_stage_vcg_cap

.subckt bank_stage_ota_cap d g s b
Xm0 d g s b sg13_lv_pmos w=4u l=4u m=2
.ends bank_stage_ota_cap

.subckt bank_stage_bp_cap d g s b
Xm0 d g s b sg13_lv_pmos w=8u l=4u m=2
.ends bank_stage_bp_cap

.subckt bank_stage_vcg_filter d g s b
Xm0 d g s b sg13_lv_nmos w=0.15u l=10u m=1
.ends bank_stage_vcg_filter

.subckt bank_stage vdd vss vbus ibias bus hold bp ap an nc
Xap_diode ap ap vdd vdd bank_stage_ap_diode
Xan_source an bp vdd vdd bank_stage_an_source
Xbp_diode bp bp vdd vdd bank_stage_bp_diode
Xnc_source nc bp vdd vdd bank_stage_nc_source
Xap_mirror ap x vss vss bank_stage_ap_mirror
Xan_mirror an x vss vss bank_stage_an_mirror
Xan_diode an an vss vss bank_stage_an_diode
Xx_diode x x vss vss bank_stage_x_diode
Xx_offset x ibias vss vss bank_stage_x_offset
Xbp_mirror bp ibias vss vss bank_stage_bp_mirror
Xnc_diode nc nc vss vss bank_stage_nc_diode
Xbias_diode ibias ibias vss vss bank_stage_bias_diode
Xota_tail tail ibias vss vss bank_stage_ota_tail
Xota_in om vbus tail vss bank_stage_ota_in
Xota_feedback ow rep tail vss bank_stage_ota_feedback
Xreplica_diode rx rx vss vss bank_stage_replica_diode
Xhold_sink hx ibias vss vss bank_stage_hold_sink
Xinput_bias bus bp vdd vdd bank_stage_input_bias
Xinput_cg x vcg bus vdd bank_stage_input_cg
Xhold_shunt vss vcg hold vdd bank_stage_hold_shunt
Xhold_cg hx vcg hold vdd bank_stage_hold_cg
Xhold_push hold hx vdd vdd bank_stage_hold_push
Xreplica_cg rx vcg rep vdd bank_stage_replica_cg
Xreplica_source rep bp vdd vdd bank_stage_replica_source
Xota_load_diode om om vdd vdd bank_stage_ota_load_diode
Xota_load ow om vdd vdd bank_stage_ota_load
Xvcg_follower vdd ow vcg_drive vss bank_stage_vcg_follower
Xvcg_sink vcg_drive ibias vss vss bank_stage_vcg_sink
Xvcg_cap vdd vcg vdd vdd bank_stage_vcg_cap
Xota_cap vdd ow vdd vdd bank_stage_ota_cap
Xbp_cap vdd bp vdd vdd bank_stage_bp_cap
Xvcg_filter vcg_drive vdd vcg vss bank_stage_vcg_filter
.ends bank_stage

.subckt bank_drivers_f_n_1_p d g s b
Xm0 d g s b sg13_lv_pmos w=0.6u l=0.13u m=1
.ends bank_drivers_f_n_1_p

.subckt bank_drivers_b_n_1_p d g s b
Xm0 d g s b sg13_lv_pmos w=0.6u l=0.13u m=1
.ends bank_drivers_b_n_1_p

.subckt bank_drivers_h_n_1_p d g s b
Xm0 d g s b sg13_lv_pmos w=0.6u l=0.13u m=1
.ends bank_drivers_h_n_1_p

.subckt bank_drivers_c_n_1_p d g s b
Xm0 d g s b sg13_lv_pmos w=0.6u l=0.13u m=1
.ends bank_drivers_c_n_1_p

.subckt bank_drivers_f_n_2_p d g s b
Xm0 d g s b sg13_lv_pmos w=0.6u l=0.13u m=1
.ends bank_drivers_f_n_2_p

.subckt bank_drivers_b_n_2_p d g s b
Xm0 d g s b sg13_lv_pmos w=0.6u l=0.13u m=1
.ends bank_drivers_b_n_2_p

.subckt bank_drivers_h_n_2_p d g s b
Xm0 d g s b sg13_lv_pmos w=0.6u l=0.13u m=1
.ends bank_drivers_h_n_2_p

.subckt bank_drivers_c_n_2_p d g s b
Xm0 d g s b sg13_lv_pmos w=0.6u l=0.13u m=1
.ends bank_drivers_c_n_2_p

.subckt bank_drivers_f_n_1_n d g s b
Xm0 d g s b sg13_lv_nmos w=0.3u l=0.13u m=1
.ends bank_drivers_f_n_1_n

.subckt bank_drivers_b_n_1_n d g s b
Xm0 d g s b sg13_lv_nmos w=0.3u l=0.13u m=1
.ends bank_drivers_b_n_1_n

.subckt bank_drivers_h_n_1_n d g s b
Xm0 d g s b sg13_lv_nmos w=0.3u l=0.13u m=1
.ends bank_drivers_h_n_1_n

.subckt bank_drivers_c_n_1_n d g s b
Xm0 d g s b sg13_lv_nmos w=0.3u l=0.13u m=1
.ends bank_drivers_c_n_1_n

.subckt bank_drivers_f_n_2_n d g s b
Xm0 d g s b sg13_lv_nmos w=0.3u l=0.13u m=1
.ends bank_drivers_f_n_2_n

.subckt bank_drivers_b_n_2_n d g s b
Xm0 d g s b sg13_lv_nmos w=0.3u l=0.13u m=1
.ends bank_drivers_b_n_2_n

.subckt bank_drivers_h_n_2_n d g s b
Xm0 d g s b sg13_lv_nmos w=0.3u l=0.13u m=1
.ends bank_drivers_h_n_2_n

.subckt bank_drivers_c_n_2_n d g s b
Xm0 d g s b sg13_lv_nmos w=0.3u l=0.13u m=1
.ends bank_drivers_c_n_2_n

.subckt bank_drivers_f_n_3_p d g s b
Xm0 d g s b sg13_lv_pmos w=0.6u l=0.13u m=1
.ends bank_drivers_f_n_3_p

.subckt bank_drivers_b_n_3_p d g s b
Xm0 d g s b sg13_lv_pmos w=0.6u l=0.13u m=1
.ends bank_drivers_b_n_3_p

.subckt bank_drivers_h_n_3_p d g s b
Xm0 d g s b sg13_lv_pmos w=0.6u l=0.13u m=1
.ends bank_drivers_h_n_3_p

.subckt bank_drivers_c_n_3_p d g s b
Xm0 d g s b sg13_lv_pmos w=0.6u l=0.13u m=1
.ends bank_drivers_c_n_3_p

.subckt bank_drivers_f_n_4_p d g s b
Xm0 d g s b sg13_lv_pmos w=0.6u l=0.13u m=1
.ends bank_drivers_f_n_4_p

.subckt bank_drivers_b_n_4_p d g s b
Xm0 d g s b sg13_lv_pmos w=0.6u l=0.13u m=1
.ends bank_drivers_b_n_4_p

.subckt bank_drivers_h_n_4_p d g s b
Xm0 d g s b sg13_lv_pmos w=0.6u l=0.13u m=1
.ends bank_drivers_h_n_4_p

.subckt bank_drivers_c_n_4_p d g s b
Xm0 d g s b sg13_lv_pmos w=0.6u l=0.13u m=1
.ends bank_drivers_c_n_4_p

.subckt bank_drivers_f_n_3_n d g s b
Xm0 d g s b sg13_lv_nmos w=0.3u l=0.13u m=1
.ends bank_drivers_f_n_3_n

.subckt bank_drivers_b_n_3_n d g s b
Xm0 d g s b sg13_lv_nmos w=0.3u l=0.13u m=1
.ends bank_drivers_b_n_3_n

.subckt bank_drivers_h_n_3_n d g s b
Xm0 d g s b sg13_lv_nmos w=0.3u l=0.13u m=1
.ends bank_drivers_h_n_3_n

.subckt bank_drivers_c_n_3_n d g s b
Xm0 d g s b sg13_lv_nmos w=0.3u l=0.13u m=1
.ends bank_drivers_c_n_3_n

.subckt bank_drivers_f_n_4_n d g s b
Xm0 d g s b sg13_lv_nmos w=0.3u l=0.13u m=1
.ends bank_drivers_f_n_4_n

.subckt bank_drivers_b_n_4_n d g s b
Xm0 d g s b sg13_lv_nmos w=0.3u l=0.13u m=1
.ends bank_drivers_b_n_4_n

.subckt bank_drivers_h_n_4_n d g s b
Xm0 d g s b sg13_lv_nmos w=0.3u l=0.13u m=1
.ends bank_drivers_h_n_4_n

.subckt bank_drivers_c_n_4_n d g s b
Xm0 d g s b sg13_lv_nmos w=0.3u l=0.13u m=1
.ends bank_drivers_c_n_4_n

.subckt bank_drivers vdd vss freeze_1 f_n_1 to_bus_1 b_n_1 to_hold_1 h_n_1 to_cmp_1 c_n_1 freeze_2 f_n_2 to_bus_2 b_n_2 to_hold_2 h_n_2 to_cmp_2 c_n_2 freeze_3 f_n_3 to_bus_3 b_n_3 to_hold_3 h_n_3 to_cmp_3 c_n_3 freeze_4 f_n_4 to_bus_4 b_n_4 to_hold_4 h_n_4 to_cmp_4 c_n_4
Xf_n_1_p f_n_1 freeze_1 vdd vdd bank_drivers_f_n_1_p
Xb_n_1_p b_n_1 to_bus_1 vdd vdd bank_drivers_b_n_1_p
Xh_n_1_p h_n_1 to_hold_1 vdd vdd bank_drivers_h_n_1_p
Xc_n_1_p c_n_1 to_cmp_1 vdd vdd bank_drivers_c_n_1_p
Xf_n_2_p f_n_2 freeze_2 vdd vdd bank_drivers_f_n_2_p
Xb_n_2_p b_n_2 to_bus_2 vdd vdd bank_drivers_b_n_2_p
Xh_n_2_p h_n_2 to_hold_2 vdd vdd bank_drivers_h_n_2_p
Xc_n_2_p c_n_2 to_cmp_2 vdd vdd bank_drivers_c_n_2_p
Xf_n_1_n f_n_1 freeze_1 vss vss bank_drivers_f_n_1_n
Xb_n_1_n b_n_1 to_bus_1 vss vss bank_drivers_b_n_1_n
Xh_n_1_n h_n_1 to_hold_1 vss vss bank_drivers_h_n_1_n
Xc_n_1_n c_n_1 to_cmp_1 vss vss bank_drivers_c_n_1_n
Xf_n_2_n f_n_2 freeze_2 vss vss bank_drivers_f_n_2_n
Xb_n_2_n b_n_2 to_bus_2 vss vss bank_drivers_b_n_2_n
Xh_n_2_n h_n_2 to_hold_2 vss vss bank_drivers_h_n_2_n
Xc_n_2_n c_n_2 to_cmp_2 vss vss bank_drivers_c_n_2_n
Xf_n_3_p f_n_3 freeze_3 vdd vdd bank_drivers_f_n_3_p
Xb_n_3_p b_n_3 to_bus_3 vdd vdd bank_drivers_b_n_3_p
Xh_n_3_p h_n_3 to_hold_3 vdd vdd bank_drivers_h_n_3_p
Xc_n_3_p c_n_3 to_cmp_3 vdd vdd bank_drivers_c_n_3_p
Xf_n_4_p f_n_4 freeze_4 vdd vdd bank_drivers_f_n_4_p
Xb_n_4_p b_n_4 to_bus_4 vdd vdd bank_drivers_b_n_4_p
Xh_n_4_p h_n_4 to_hold_4 vdd vdd bank_drivers_h_n_4_p
Xc_n_4_p c_n_4 to_cmp_4 vdd vdd bank_drivers_c_n_4_p
Xf_n_3_n f_n_3 freeze_3 vss vss bank_drivers_f_n_3_n
Xb_n_3_n b_n_3 to_bus_3 vss vss bank_drivers_b_n_3_n
Xh_n_3_n h_n_3 to_hold_3 vss vss bank_drivers_h_n_3_n
Xc_n_3_n c_n_3 to_cmp_3 vss vss bank_drivers_c_n_3_n
Xf_n_4_n f_n_4 freeze_4 vss vss bank_drivers_f_n_4_n
Xb_n_4_n b_n_4 to_bus_4 vss vss bank_drivers_b_n_4_n
Xh_n_4_n h_n_4 to_hold_4 vss vss bank_drivers_h_n_4_n
Xc_n_4_n c_n_4 to_cmp_4 vss vss bank_drivers_c_n_4_n
.ends bank_drivers

.subckt bank_hold_cap_hold_cap d g s b
Xm0 d g s b sg13_lv_nmos w=8u l=4u m=4
.ends bank_hold_cap_hold_cap

.subckt bank_hold_cap vss hold
Xhold_cap vss hold vss vss bank_hold_cap_hold_cap
.ends bank_hold_cap

.subckt memory_bank vdd vss vbus ibias bus cmp_a cmp_b freeze_1 to_bus_1 to_hold_1 to_cmp_1 freeze_2 to_bus_2 to_hold_2 to_cmp_2 freeze_3 to_bus_3 to_hold_3 to_cmp_3 freeze_4 to_bus_4 to_hold_4 to_cmp_4
Xcell_1 vdd vss bus hold cmp_a bp ap an nc f_n_1 b_n_1 h_n_1 c_n_1 memory_cell
Xcell_2 vdd vss bus hold cmp_a bp ap an nc f_n_2 b_n_2 h_n_2 c_n_2 memory_cell
Xstage vdd vss vbus ibias bus hold bp ap an nc bank_stage
Xdrivers vdd vss freeze_1 f_n_1 to_bus_1 b_n_1 to_hold_1 h_n_1 to_cmp_1 c_n_1 freeze_2 f_n_2 to_bus_2 b_n_2 to_hold_2 h_n_2 to_cmp_2 c_n_2 freeze_3 f_n_3 to_bus_3 b_n_3 to_hold_3 h_n_3 to_cmp_3 c_n_3 freeze_4 f_n_4 to_bus_4 b_n_4 to_hold_4 h_n_4 to_cmp_4 c_n_4 bank_drivers
Xcell_3 vdd vss bus hold cmp_b bp ap an nc f_n_3 b_n_3 h_n_3 c_n_3 memory_cell
Xcell_4 vdd vss bus hold cmp_b bp ap an nc f_n_4 b_n_4 h_n_4 c_n_4 memory_cell
Xhold_cap vss hold bank_hold_cap
.ends memory_bank
