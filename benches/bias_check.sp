bias_check: unit current of every bias line at both rates

* hold the test drains at 0.9 V, where the OTA devices sit
.param vtest=0.9

* drive the supplies and the test level
Vdd vdd 0 {vdd}
Viref_supply vdd_iref 0 {vdd}
Vtest vtest 0 {vtest}

* set one cell fast, one slow
Vrate_fast rate_src_fast 0 {vdd}
Rrate_fast rate_src_fast rate_fast 1k
Vrate_slow rate_src_slow 0 0
Rrate_slow rate_src_slow rate_slow 1k

* feed 5 uA into each cell
Iref_fast vdd_iref iref_fast 5u
Cref_fast iref_fast 0 1p
Iref_slow vdd_iref iref_slow 5u
Cref_slow iref_slow 0 1p

* meter each cell's own supply
Vmeter_fast vdd vdd_fast 0
Vmeter_slow vdd vdd_slow 0

* run one bias cell at each rate
xfast iref_fast rate_fast vbp1_fast vbpc1_fast vbnc1_fast vbn1_fast vbp2_fast vbpc2_fast vbnc2_fast vbn2_fast vdd_fast 0 bias
xslow iref_slow rate_slow vbp1_slow vbpc1_slow vbnc1_slow vbn1_slow vbp2_slow vbpc2_slow vbnc2_slow vbn2_slow vdd_slow 0 bias

* load each fast line with a reference device
* read its unit current in the 0 V source on the drain
Vm_vbp1_fast dt_vbp1_fast vtest 0
Xt_vbp1_fast dt_vbp1_fast vbp1_fast vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vm_vbpc1_fast dt_vbpc1_fast vtest 0
Xt_vbpc1_fast dt_vbpc1_fast vbpc1_fast vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vm_vbn1_fast vtest dt_vbn1_fast 0
Xt_vbn1_fast dt_vbn1_fast vbn1_fast 0 0 sky130_fd_pr__nfet_01v8 W=1 L=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vm_vbnc1_fast vtest dt_vbnc1_fast 0
Xt_vbnc1_fast dt_vbnc1_fast vbnc1_fast 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vm_vbp2_fast dt_vbp2_fast vtest 0
Xt_vbp2_fast dt_vbp2_fast vbp2_fast vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vm_vbpc2_fast dt_vbpc2_fast vtest 0
Xt_vbpc2_fast dt_vbpc2_fast vbpc2_fast vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vm_vbn2_fast vtest dt_vbn2_fast 0
Xt_vbn2_fast dt_vbn2_fast vbn2_fast 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vm_vbnc2_fast vtest dt_vbnc2_fast 0
Xt_vbnc2_fast dt_vbnc2_fast vbnc2_fast 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* load each slow line with a reference device
Vm_vbp1_slow dt_vbp1_slow vtest 0
Xt_vbp1_slow dt_vbp1_slow vbp1_slow vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vm_vbpc1_slow dt_vbpc1_slow vtest 0
Xt_vbpc1_slow dt_vbpc1_slow vbpc1_slow vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vm_vbn1_slow vtest dt_vbn1_slow 0
Xt_vbn1_slow dt_vbn1_slow vbn1_slow 0 0 sky130_fd_pr__nfet_01v8 W=1 L=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vm_vbnc1_slow vtest dt_vbnc1_slow 0
Xt_vbnc1_slow dt_vbnc1_slow vbnc1_slow 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vm_vbp2_slow dt_vbp2_slow vtest 0
Xt_vbp2_slow dt_vbp2_slow vbp2_slow vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vm_vbpc2_slow dt_vbpc2_slow vtest 0
Xt_vbpc2_slow dt_vbpc2_slow vbpc2_slow vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vm_vbn2_slow vtest dt_vbn2_slow 0
Xt_vbn2_slow dt_vbn2_slow vbn2_slow 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vm_vbnc2_slow vtest dt_vbnc2_slow 0
Xt_vbnc2_slow dt_vbnc2_slow vbnc2_slow 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
* solve the operating point on one thread
set num_threads=1
op

* print unit currents and rate ratios
foreach line vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2
  let fast = 1e6 * i(vm_{$line}_fast)
  let slow = 1e6 * i(vm_{$line}_slow)
  let ratio = fast / slow
  echo "i_{$line}_fast_ua = $&fast"
  echo "i_{$line}_slow_ua = $&slow"
  echo "ratio_{$line} = $&ratio"
end

* print each cell's supply current, iref excluded
let supply_fast = 1e6 * i(vmeter_fast)
let supply_slow = 1e6 * i(vmeter_slow)
echo "i_supply_fast_ua = $&supply_fast"
echo "i_supply_slow_ua = $&supply_slow"
.endc
.end
