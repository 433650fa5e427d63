prio truth-table and race testbench

* ==========================================================================
* prio.sp   priority cell truth table and late-hit race
* ==========================================================================

vdvdd dvdd 0 {vdd}

.model levels dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* --------------------------------------------------------------------------
* Truth table, one cell
* --------------------------------------------------------------------------

atruth [d_t_comp d_t_mask d_t_pfi d_t_freeze d_t_col_rst] truth_table
.model truth_table d_source(input_file="$ROOT/benches/prio_truth.vec")
atruth_levels [d_t_comp d_t_mask d_t_pfi d_t_freeze d_t_col_rst]
+ [t_comp t_mask t_pfi t_freeze t_col_rst] levels

xt t_comp t_mask t_pfi t_freeze t_col_rst t_hit t_addren t_pfo t_csa_rst dvdd 0 prio

* loads of a pixel: selector, seven bus pull-downs, chain wire and next row
ct_hit     t_hit     0 5f
ct_addren  t_addren  0 10f
ct_pfo     t_pfo     0 20f
ct_csa_rst t_csa_rst 0 5f

* --------------------------------------------------------------------------
* Race, rows 5 and 58 of one column
* --------------------------------------------------------------------------

arace [d_r_mask d_r_freeze d_r_col_rst d_r_latch d_a_comp d_b_comp] race
.model race d_source(input_file="$ROOT/benches/prio_race.vec")
arace_levels [d_r_mask d_r_freeze d_r_col_rst d_r_latch d_a_comp d_b_comp]
+ [r_mask r_freeze r_col_rst r_latch a_comp b_comp] levels

va_pfi a_pfi 0 0
xa a_comp r_mask a_pfi r_freeze r_col_rst a_hit a_addren a_pfo a_csa_rst dvdd 0 prio
vchain a_pfo b_pfi 0
xb b_comp r_mask b_pfi r_freeze r_col_rst b_hit b_addren b_pfo b_csa_rst dvdd 0 prio

ca_hit     a_hit     0 5f
ca_addren  a_addren  0 10f
ca_pfo     a_pfo     0 20f
ca_csa_rst a_csa_rst 0 5f
cb_hit     b_hit     0 5f
cb_addren  b_addren  0 10f
cb_pfo     b_pfo     0 20f
cb_csa_rst b_csa_rst 0 5f

* --------------------------------------------------------------------------
* Samples at the end of every 20 ns step
* --------------------------------------------------------------------------

.control
tran 20n 3.86u 0 0.5n
linearize
set wr_singlescale
set wr_vecnames
wrdata prio_samples.txt v(dvdd)
+ v(t_comp) v(t_mask) v(t_pfi) v(t_freeze) v(t_col_rst)
+ v(t_hit) v(t_addren) v(t_pfo) v(t_csa_rst)
+ v(r_mask) v(r_freeze) v(r_col_rst) v(r_latch)
+ v(a_comp) v(a_pfi) v(a_hit) v(a_addren) v(a_pfo) v(a_csa_rst)
+ v(b_comp) v(b_pfi) v(b_hit) v(b_addren) v(b_pfo) v(b_csa_rst)
.endc

.end
