* ----------------------------------------------------------------------------
* multiplied_subcircuit.spice    breaks rule 3, m= on a project block
* ----------------------------------------------------------------------------

.subckt railbuffer vdd vss inp out trim4 trim3 trim2 trim1 trim0 test_en itest

xstage vdd vss inp out bias_os_n rb_output_stage m=2
xtree  vdd vss iref test_en itest nc1 nc2 nc3 nc4 nc5 nc6 bias_os_n rb_mirror_tree
xref   vdd vss trim4 trim3 trim2 trim1 trim0 iref rb_reference

.ends railbuffer
