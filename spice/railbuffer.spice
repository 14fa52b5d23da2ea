* ----------------------------------------------------------------------------
* railbuffer.spice    rail-to-rail micropower buffer, top level
* ----------------------------------------------------------------------------

.subckt railbuffer vdd vss inp out trim4 trim3 trim2 trim1 trim0 test_en itest

* ============================================================================
* Bias
* ============================================================================

xref   vdd vss trim4 trim3 trim2 trim1 trim0 iref                    rb_reference
xtree  vdd vss iref test_en itest bias_cp_n bias_cp_p bias_cn_n bias_cn_p
+      bias_fs_n bias_fs_p bias_os_n                                  rb_mirror_tree

* ============================================================================
* Compressors
* ============================================================================

xcp    vdd vss inp vcp bias_cp_n bias_cp_p                            rb_compressor
xcn    vdd vss out vcn bias_cn_n bias_cn_p                            rb_compressor

* ============================================================================
* Amplifier
* ============================================================================

xfs    vdd vss vcp vcn out1 bias_fs_n bias_fs_p                       rb_first_stage
xos    vdd vss out1 out bias_os_n                                     rb_output_stage

.ends railbuffer
