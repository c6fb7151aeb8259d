.subckt hfs_analog vdd vdda vss vdd_dom en trim0 trim1 trim2 trim3 ring_clk

xctrl en vdd vdda vss vdd_dom pd pdb hfs_ctrl
xbias vdda vss pd pdb iref iota iclp hfs_bias
xsense vdd vdda vss vdd_dom icopy iota pd pdb hfs_sense
xring vdda vss icopy iref iclp pd pdb trim0 trim1 trim2 trim3 tap hfs_ring
xsquarer vdda vss tap pd ring_clk hfs_squarer

* wire loads between blocks
cw_pd pd vss 20f
cw_pdb pdb vss 20f
cw_iref iref vss 10f
cw_iota iota vss 10f
cw_iclp iclp vss 10f
cw_icopy icopy vss 10f
cw_tap tap vss 3f
cw_ring_clk ring_clk vss 10f

.ends hfs_analog
