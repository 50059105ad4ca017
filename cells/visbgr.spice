* visbgr bandgap reference
.include bgr_core.spice
.include bgr_startup.spice
.subckt visbgr vdd vss vref en trim6 trim5 trim4 trim3 trim2 trim1 trim0
* out and pg are one net here; the loop bench breaks them apart
xcore vdd vss pg pg vref na kick bias st en trim6 trim5 trim4 trim3 trim2 trim1 trim0 bgr_core
xsu vdd vss pg na kick bias st en bgr_startup

* wire loads, start-up to core, estimated until placed
cw_pg pg vss 8f
cw_na na vss 8f
cw_kick kick vss 8f
cw_bias bias vss 8f
cw_st st vss 8f
cw_en en vss 8f
.ends visbgr
