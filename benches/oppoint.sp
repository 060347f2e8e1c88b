lumcsa operating points of the output stages
.param qpc=0 t0=1u
.include $ROOT/benches/fixture.sp

.control
set num_threads=1
save @m.xdut.xbuf.xmpo.msky130_fd_pr__pfet_01v8_hvt[id] @m.xdut.xbuf.xmno.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xsh1.xota.xmo1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsh1.xota.xmo2.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xsh1.xota.xma3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xsh1.xota.xma3.msky130_fd_pr__nfet_01v8_lvt[vds]
+ @m.xdut.xsh1.xota.xma3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xsh1.xota.xma4.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsh1.xota.xma4.msky130_fd_pr__pfet_01v8_lvt[vds]
+ @m.xdut.xsh1.xota.xma4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xsh2.xota.xmo1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsh2.xota.xmo2.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xsh2.xota.xma3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xsh2.xota.xma3.msky130_fd_pr__nfet_01v8_lvt[vds]
+ @m.xdut.xsh2.xota.xma3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xsh2.xota.xma4.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsh2.xota.xma4.msky130_fd_pr__pfet_01v8_lvt[vds]
+ @m.xdut.xsh2.xota.xma4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xcsa.xmpx.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcsa.xms.msky130_fd_pr__nfet_01v8[id]
tran 10n 4u

* take every level at the end of an idle transient
let last = length(time) - 1

* X stage of the preamp, run on the schematic core
let ab_xstage_source = 1e6*@m.xdut.xcsa.xmpx.msky130_fd_pr__pfet_01v8[id][last]
let ab_xstage_sink = 1e6*@m.xdut.xcsa.xms.msky130_fd_pr__nfet_01v8[id][last]
print ab_xstage_source ab_xstage_sink

* buffer output stage
let ab_buffer_source = 1e6*@m.xdut.xbuf.xmpo.msky130_fd_pr__pfet_01v8_hvt[id][last]
let ab_buffer_sink = 1e6*@m.xdut.xbuf.xmno.msky130_fd_pr__nfet_01v8[id][last]
print ab_buffer_source ab_buffer_sink

* OTA1 output stage and its floating pair
let ab_ota1_source = 1e6*@m.xdut.xsh1.xota.xmo1.msky130_fd_pr__pfet_01v8_lvt[id][last]
let ab_ota1_sink = 1e6*@m.xdut.xsh1.xota.xmo2.msky130_fd_pr__nfet_01v8_lvt[id][last]
let fl_ota1_ma3_id = 1e6*@m.xdut.xsh1.xota.xma3.msky130_fd_pr__nfet_01v8_lvt[id][last]
let fl_ota1_ma3_vov = abs(@m.xdut.xsh1.xota.xma3.msky130_fd_pr__nfet_01v8_lvt[vds][last]) - abs(@m.xdut.xsh1.xota.xma3.msky130_fd_pr__nfet_01v8_lvt[vdsat][last])
let fl_ota1_ma4_id = 1e6*@m.xdut.xsh1.xota.xma4.msky130_fd_pr__pfet_01v8_lvt[id][last]
let fl_ota1_ma4_vov = abs(@m.xdut.xsh1.xota.xma4.msky130_fd_pr__pfet_01v8_lvt[vds][last]) - abs(@m.xdut.xsh1.xota.xma4.msky130_fd_pr__pfet_01v8_lvt[vdsat][last])
print ab_ota1_source ab_ota1_sink fl_ota1_ma3_id fl_ota1_ma3_vov fl_ota1_ma4_id fl_ota1_ma4_vov

* OTA2 output stage and its floating pair
let ab_ota2_source = 1e6*@m.xdut.xsh2.xota.xmo1.msky130_fd_pr__pfet_01v8_lvt[id][last]
let ab_ota2_sink = 1e6*@m.xdut.xsh2.xota.xmo2.msky130_fd_pr__nfet_01v8_lvt[id][last]
let fl_ota2_ma3_id = 1e6*@m.xdut.xsh2.xota.xma3.msky130_fd_pr__nfet_01v8_lvt[id][last]
let fl_ota2_ma3_vov = abs(@m.xdut.xsh2.xota.xma3.msky130_fd_pr__nfet_01v8_lvt[vds][last]) - abs(@m.xdut.xsh2.xota.xma3.msky130_fd_pr__nfet_01v8_lvt[vdsat][last])
let fl_ota2_ma4_id = 1e6*@m.xdut.xsh2.xota.xma4.msky130_fd_pr__pfet_01v8_lvt[id][last]
let fl_ota2_ma4_vov = abs(@m.xdut.xsh2.xota.xma4.msky130_fd_pr__pfet_01v8_lvt[vds][last]) - abs(@m.xdut.xsh2.xota.xma4.msky130_fd_pr__pfet_01v8_lvt[vdsat][last])
print ab_ota2_source ab_ota2_sink fl_ota2_ma3_id fl_ota2_ma3_vov fl_ota2_ma4_id fl_ota2_ma4_vov
.endc
.end
