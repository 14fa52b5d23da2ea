.subckt rb_mirror_tree vdd vss iref test_en itest bias_cp_n bias_cp_p bias_cn_n bias_cn_p bias_fs_n bias_fs_p bias_os_n
r1 iref vss 1meg
.ends
