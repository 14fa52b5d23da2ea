mirror tree outputs over their consumers' compliance
* ----------------------------------------------------------------------------
* tree.sp    mirror tree outputs over their consumers' compliance
* ----------------------------------------------------------------------------

* The tree is fed from a bench current source of 100 nA, so its own ratios
* are judged apart from the reference.

* ============================================================================
* Supply and pins
* ============================================================================

vdd    vdd    0      {vdd}
iin    vdd    iref   100n
rten   ten_in test_en 10k
vten   ten_in 0      0

* ============================================================================
* Tree, outputs held by the swept consumer voltage
* ============================================================================

* Nfet consumers see their diode at 0.3 to 0.7 V, pfet consumers at the
* same distance below vdd.
xtree  vdd 0 iref test_en itest cp_n cp_p cn_n cn_p fs_n fs_p os_n rb_mirror_tree

vcons  cons   0      0.5
ecpn   hcp_n  0      cons   0    1
ecnn   hcn_n  0      cons   0    1
efsn   hfs_n  0      cons   0    1
eosn   hos_n  0      cons   0    1
ecpp   hcp_p  0      vdd    cons 1
ecnp   hcn_p  0      vdd    cons 1
efsp   hfs_p  0      vdd    cons 1
vmcpn  cp_n   hcp_n  0
vmcnn  cn_n   hcn_n  0
vmfsn  fs_n   hfs_n  0
vmosn  os_n   hos_n  0
vmcpp  hcp_p  cp_p   0
vmcnp  hcn_p  cn_p   0
vmfsp  hfs_p  fs_p   0

* Tester on itest
vtest  itest  0      0.6

.control

* ============================================================================
* Bias outputs, test mirror off
* ============================================================================

op
let vtop = v(vdd)
set vtop = "$&vtop"
let idd_ua = -i(vdd) * 1e6
echo "idd_ua = $&idd_ua"

dc vcons 0.3 0.7 0.01
let each = vector(7)
let each[0] = vecmax(abs(i(vmcpn)/100n - 1)) * 100
let each[1] = vecmax(abs(i(vmcnn)/100n - 1)) * 100
let each[2] = vecmax(abs(i(vmfsn)/100n - 1)) * 100
let each[3] = vecmax(abs(i(vmosn)/100n - 1)) * 100
let each[4] = vecmax(abs(i(vmcpp)/100n - 1)) * 100
let each[5] = vecmax(abs(i(vmcnp)/100n - 1)) * 100
let each[6] = vecmax(abs(i(vmfsp)/100n - 1)) * 100
let output_error_pct = vecmax(each)
echo "output_errors_pct = $&each"
echo "output_error_pct = $&output_error_pct"

* ============================================================================
* Test mirror over the tester's compliance
* ============================================================================

alter vten dc = $vtop
dc vtest 0.3 $vtop 0.01
let itest_ratio = -i(vtest) / 100n
let test_error_pct = vecmax(abs(itest_ratio/10 - 1)) * 100
let ratio_least = vecmin(itest_ratio)
let ratio_most = vecmax(itest_ratio)
echo "test_ratio_least = $&ratio_least"
echo "test_ratio_most = $&ratio_most"
echo "test_error_pct = $&test_error_pct"
.endc

.end
