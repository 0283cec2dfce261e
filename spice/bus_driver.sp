* ============================================================================
* bus_driver.sp   Complementary driver for one ring bus
* ============================================================================
.subckt bus_driver in out out_b vdd vss

* Complement chain, three stages
xc1_p c1    in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58   $ small load on a buf_2 or the run_enable gate
xc1_n c1    in vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98  ps=1.98   $ P/N 2.1
xc2_p c2    c1 vdd vdd sky130_fd_pr__pfet_01v8 w=5   l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58  $ taper 3.3 from c1
xc2_n c2    c1 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98  ps=4.98   $ P/N 2.3
xc3_p out_b c2 vdd vdd sky130_fd_pr__pfet_01v8 w=20  l=0.15 ad=5.8   as=5.8   pd=40.58 ps=40.58  $ 50 ps rise into 70 fF at tt
xc3_n out_b c2 vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58  $ 50 ps fall into 70 fF at tt

* True chain, four stages
* The extra stage is absorbed by a soft taper, so out and out_b cross together.
xt1_p t1    in vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98  ps=5.98   $ sets out fall against out_b rise
xt1_n t1    in vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38  ps=2.38   $ sets out rise against out_b fall
xt2_p t2    t1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58  ps=7.58   $ taper 1.4 from t1
xt2_n t2    t1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58   $ P/N 2.3
xt3_p t3    t2 vdd vdd sky130_fd_pr__pfet_01v8 w=7   l=0.15 ad=2.03  as=2.03  pd=14.58 ps=14.58  $ taper 2 from t2
xt3_n t3    t2 vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18  ps=6.18   $ P/N 2.5
xt4_p out   t3 vdd vdd sky130_fd_pr__pfet_01v8 w=18  l=0.15 ad=5.22  as=5.22  pd=36.58 ps=36.58  $ 50 ps rise into 65 fF at tt
xt4_n out   t3 vss vss sky130_fd_pr__nfet_01v8 w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ 50 ps fall into 65 fF at tt
.ends bus_driver
