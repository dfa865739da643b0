* hevel_nvl: NVL core, weighted inverters with their calibration switches and restoring buffers
.subckt hevel_nvl A B C1 C2 C3 SW1 SW2 Y VDD VSS
* pre-inverter, G5 from OUT_P while SW2 is high, else VDD
XPRE A B C1 C2 SW2 G5 FG_P OUT_P VDD VSS hevel_preinv
XPSW SW1 SW2 OUT_P VDD FG_P OUT_P G5 VDD VSS hevel_calsw
XPBUF OUT_P OUT_R VDD VSS hevel_rbuf_1
* main inverter, G3 from OUT_P while SW2 is high, else the restored copy
XMAIN A B C2 C3 SW2 G3 FG_M OUT_M Y_M VDD VSS hevel_maininv
XMSW SW1 SW2 OUT_P OUT_R FG_M OUT_M G3 VDD VSS hevel_calsw
XYBUF Y_M Y VDD VSS hevel_rbuf_1
.ends hevel_nvl
