{#- SI memory cell on SKY130, rendered by almsi.netlist with strict undefined variables -#}
{%- set nfet = "sky130_fd_pr__nfet_01v8" -%}
{%- set pfet = "sky130_fd_pr__pfet_01v8" -%}
.subckt si_core vdd vss ibias iin iout phi1 phi1_b phi1_gate phi1_dummy phi2 phi2_b

* MEMORY TRANSISTOR M1, TRIODE
{%- for unit in range(m1_units) %}
xm1_{{ unit }} drain gate vdd vdd {{ pfet }} w={{ m1_w }} l={{ m1_l }}
{%- endfor %}

* VSD REPLICA, M1 UNITS IN SERIES WITH GATES AT VSS
{%- for unit in range(replica_units) %}
xmr_{{ unit }} {{ "vsdref" if loop.last else "rep" ~ (unit + 1) }} vss {{ "vdd" if loop.first else "rep" ~ unit }} vdd {{ pfet }} w={{ m1_w }} l={{ m1_l }}
{%- endfor %}
xmbr vsdref ibias vss vss {{ nfet }} w={{ bias_n_w }} l={{ bias_n_l }}

* MEMORY-SIDE CASCODE M2
{%- for unit in range(m2_units) %}
xm2_{{ unit }} x a1out drain vdd {{ pfet }} w={{ m2_w }} l={{ m2_l }}
{%- endfor %}

* A1, NMOS-INPUT FOLDED CASCODE
{#- the tail is a1_tail_units units of the ibias mirror; each folded source is half as many pbias units,
    rounded up, plus a1_fold_units, which set the current of the cascode branch #}
{%- set a1_source_units = (a1_tail_units + 1) // 2 + a1_fold_units %}
{%- set vsd_line = "vsdref_f" if vsd_filter_r_units else "vsdref" %}
xa1pa fa drain tail vss {{ nfet }} w={{ a1_pair_w }} l={{ a1_pair_l }}
xa1pb fb {{ vsd_line }} tail vss {{ nfet }} w={{ a1_pair_w }} l={{ a1_pair_l }}
{%- for unit in range(a1_tail_units) %}
xa1t{{ "_" ~ unit if unit else "" }} tail ibias vss vss {{ nfet }} w={{ bias_n_w }} l={{ bias_n_l }}
{%- endfor %}
{%- for unit in range(a1_source_units) %}
xa1sa{{ "_" ~ unit if unit else "" }} fa pbias vdd vdd {{ pfet }} w={{ bias_p_w }} l={{ bias_p_l }}
xa1sb{{ "_" ~ unit if unit else "" }} fb pbias vdd vdd {{ pfet }} w={{ bias_p_w }} l={{ bias_p_l }}
{%- endfor %}
xa1ca a1out pcas fa vdd {{ pfet }} w={{ a1_cascode_w }} l={{ a1_cascode_l }}
xa1cb a1m pcas fb vdd {{ pfet }} w={{ a1_cascode_w }} l={{ a1_cascode_l }}
xa1na a1out a1m vss vss {{ nfet }} w={{ a1_mirror_w }} l={{ a1_mirror_l }}
xa1nb a1m a1m vss vss {{ nfet }} w={{ a1_mirror_w }} l={{ a1_mirror_l }}
{%- for unit in range(a1_comp_units) %}
xca_{{ unit }} a1out vdd a1out vss {{ nfet }} w={{ filter_c_w }} l={{ filter_c_l }}
{%- endfor %}
{%- if vsd_filter_r_units %}

* VSD REFERENCE FILTER: PMOS IN TRIODE (GATE AT VSS) IN SERIES, INTO NMOS GATE CAPACITORS
{%- for unit in range(vsd_filter_r_units) %}
xfv_{{ unit }} {{ "vsdref_f" if loop.last else "fv" ~ (unit + 1) }} vss {{ "vsdref" if loop.first else "fv" ~ unit }} vdd {{ pfet }} w={{ filter_r_w }} l={{ filter_r_l }}
{%- endfor %}
{%- for unit in range(vsd_filter_c_units) %}
xcv_{{ unit }} vss vsdref_f vss vss {{ nfet }} w={{ filter_c_w }} l={{ filter_c_l }}
{%- endfor %}
{%- endif %}

* BIAS FROM IBIAS
xmb1 ibias ibias vss vss {{ nfet }} w={{ bias_n_w }} l={{ bias_n_l }}
xmb2 pbias ibias vss vss {{ nfet }} w={{ bias_n_w }} l={{ bias_n_l }}
xmpb pbias pbias vdd vdd {{ pfet }} w={{ bias_p_w }} l={{ bias_p_l }}
xmb3 pcas ibias vss vss {{ nfet }} w={{ bias_n_w }} l={{ bias_n_l }}
xmpc pcas pcas vdd vdd {{ pfet }} w={{ pcas_w }} l={{ pcas_l }}
xmpn vcn pbias vdd vdd {{ pfet }} w={{ bias_p_w }} l={{ bias_p_l }}
xmnc vcn vcn vss vss {{ nfet }} w={{ vcn_w }} l={{ vcn_l }}

* CURRENT SOURCE J, 1:{{ j_units }} MIRROR OF THE IBIAS DIODE
{%- set j_line = "jgate" if j_filter_r_units else "ibias" %}
{%- for unit in range(j_units) %}
xj_{{ unit }} jd {{ j_line }} vss vss {{ nfet }} w={{ bias_n_w }} l={{ bias_n_l }}
{%- endfor %}
{%- set jc_line = "vcn_f" if jc_filter_r_units else "vcn" %}
{%- for unit in range(jc_units) %}
xjc_{{ unit }} x {{ jc_line }} jd vss {{ nfet }} w={{ jc_w }} l={{ jc_l }}
{%- endfor %}
{%- if j_filter_r_units %}

* J'S GATE FILTER: NMOS IN TRIODE (GATE AT VDD) IN SERIES, INTO THE GATES OF J
{%- for unit in range(j_filter_r_units) %}
xfj_{{ unit }} {{ "jgate" if loop.last else "fj" ~ (unit + 1) }} vdd {{ "ibias" if loop.first else "fj" ~ unit }} vss {{ nfet }} w={{ filter_r_w }} l={{ filter_r_l }}
{%- endfor %}
{%- endif %}
{%- if jc_filter_r_units %}

* FILTER OF J'S CASCODE GATE LINE: PMOS IN TRIODE (GATE AT VSS) IN SERIES, INTO NMOS GATE CAPACITORS
{%- for unit in range(jc_filter_r_units) %}
xfc_{{ unit }} {{ "vcn_f" if loop.last else "fc" ~ (unit + 1) }} vss {{ "vcn" if loop.first else "fc" ~ unit }} vdd {{ pfet }} w={{ filter_r_w }} l={{ filter_r_l }}
{%- endfor %}
{%- for unit in range(jc_filter_c_units) %}
xcc_{{ unit }} vss vcn_f vss vss {{ nfet }} w={{ filter_c_w }} l={{ filter_c_l }}
{%- endfor %}
{%- endif %}

{%- set ms_node = "xs" if level_shift_units else "x" %}
{%- if level_shift_units %}

* LEVEL SHIFT: NMOS FOLLOWER FROM X TO XS, SO THAT X SITS A VGS ABOVE THE GATE OF M1 IN THE SAMPLE PHASE;
* NMOS GATE CAPACITORS AT X MAKE X THE DOMINANT POLE OF THE SAMPLE LOOP
{%- for unit in range(level_shift_units) %}
xls_{{ unit }} vdd x xs vss {{ nfet }} w={{ ls_w }} l={{ ls_l }}
{%- endfor %}
{%- for unit in range(ls_bias_units) %}
xlb_{{ unit }} xs ibias vss vss {{ nfet }} w={{ bias_n_w }} l={{ bias_n_l }}
{%- endfor %}
{%- for unit in range(cx_units) %}
xcx_{{ unit }} vss x vss vss {{ nfet }} w={{ filter_c_w }} l={{ filter_c_l }}
{%- endfor %}
{%- endif %}

* GATE SWITCH MS AND DUMMY MSD
{%- for unit in range(ms_units) %}
xms_{{ unit }} {{ ms_node }} phi1_gate gate vss {{ nfet }} w={{ ms_w }} l={{ ms_l }}
{%- endfor %}
{%- set msd_width = ((msd_ratio * ms_w * ms_units / msd_units) | round(2)) if msd_ratio else msd_w %}
{%- for unit in range(msd_units) %}
xmsd_{{ unit }} gate phi1_dummy gate vss {{ nfet }} w={{ msd_width }} l={{ ms_l }}
{%- endfor %}

* ADDED GATE CAPACITANCE CM, TOP PLATE ON THE GATE
{%- for unit in range(cm_units) %}
xcm_{{ unit }} gate vdd sky130_fd_pr__cap_mim_m3_1 w={{ cm_w }} l={{ cm_l }}
{%- endfor %}

* INPUT AND OUTPUT TRANSMISSION GATES
xsin iin phi1 x vss {{ nfet }} w={{ switch_n_w }} l={{ switch_l }}
xsip iin phi1_b x vdd {{ pfet }} w={{ switch_p_w }} l={{ switch_l }}
xson x phi2 iout vss {{ nfet }} w={{ switch_n_w }} l={{ switch_l }}
xsop x phi2_b iout vdd {{ pfet }} w={{ switch_p_w }} l={{ switch_l }}
.ends si_core


{#- inverter and gates at transistor level; wn, wp and l are per device #}
{%- macro inverter(name, input, output, wn, wp, l) %}
x{{ name }}n {{ output }} {{ input }} vss vss {{ nfet }} w={{ wn }} l={{ l }}
x{{ name }}p {{ output }} {{ input }} vdd vdd {{ pfet }} w={{ wp }} l={{ l }}
{%- endmacro %}
{%- macro nand(name, a, b, output, wn, wp, l) %}
x{{ name }}na {{ output }} {{ a }} {{ name }}_s vss {{ nfet }} w={{ wn }} l={{ l }}
x{{ name }}nb {{ name }}_s {{ b }} vss vss {{ nfet }} w={{ wn }} l={{ l }}
x{{ name }}pa {{ output }} {{ a }} vdd vdd {{ pfet }} w={{ wp }} l={{ l }}
x{{ name }}pb {{ output }} {{ b }} vdd vdd {{ pfet }} w={{ wp }} l={{ l }}
{%- endmacro %}
{%- macro nor(name, a, b, output, wn, wp, l) %}
x{{ name }}na {{ output }} {{ a }} vss vss {{ nfet }} w={{ wn }} l={{ l }}
x{{ name }}nb {{ output }} {{ b }} vss vss {{ nfet }} w={{ wn }} l={{ l }}
x{{ name }}pa {{ name }}_s {{ a }} vdd vdd {{ pfet }} w={{ wp }} l={{ l }}
x{{ name }}pb {{ output }} {{ b }} {{ name }}_s vdd {{ pfet }} w={{ wp }} l={{ l }}
{%- endmacro %}

.subckt si_driver vdd vss clk phi1 phi1_b phi1_gate phi1_dummy phi2 phi2_b

* CLOCK INVERTER
{{- inverter("inv1", "clk", "clkb", drv_wn, drv_wp, drv_l) }}

* GATE SWITCH DRIVE, NOR1 WITH WIDE NMOS
{{- nor("nor1", "clkb", "phi1_b", "phi1_gate", drv_gate_wn, drv_gate_wp, drv_l) }}

* DELAY BETWEEN THE GATE-SWITCH AND DUMMY DRIVES
{{- inverter("dly1", "phi1_gate", "gate_d1", drv_wn, drv_wp, drv_delay_l) }}
{{- inverter("dly2", "gate_d1", "gate_d2", drv_wn, drv_wp, drv_delay_l) }}
{{- inverter("inv2", "gate_d2", "phi1_dummy", drv_wn, drv_wp, drv_l) }}

* INPUT SWITCH DRIVE
{{- nand("nand1", "clkb", "phi1_dummy", "hold", drv_wn, drv_wp, drv_l) }}
{{- inverter("inv3", "hold", "hold_d1", drv_wn, drv_wp, drv_input_delay_l) }}
{{- inverter("inv4", "hold_d1", "hold_d2", drv_wn, drv_wp, drv_input_delay_l) }}
{{- inverter("inv5", "hold_d2", "phi1_b", drv_wn, drv_wp, drv_l) }}
{{- inverter("inv6", "phi1_b", "phi1", drv_wn, drv_wp, drv_l) }}

* OUTPUT SWITCH DRIVE, AFTER THE INPUT SWITCH IS OFF
{{- inverter("dly3", "phi1", "input_d1", drv_wn, drv_wp, drv_delay_l) }}
{{- inverter("dly4", "input_d1", "input_d2", drv_wn, drv_wp, drv_delay_l) }}
{{- nor("nor2", "hold", "input_d2", "phi2", drv_wn, drv_wp, drv_l) }}
{{- inverter("inv7", "phi2", "phi2_b", drv_wn, drv_wp, drv_l) }}
.ends si_driver

.subckt si_cell vdd vss clk ibias iin iout
xdriver vdd vss clk phi1 phi1_b phi1_gate phi1_dummy phi2 phi2_b si_driver
xcore vdd vss ibias iin iout phi1 phi1_b phi1_gate phi1_dummy phi2 phi2_b si_core
.ends si_cell
