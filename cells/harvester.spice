* unaided-press: the harvester macro, top level (not a leaf: it joins the blocks of cells/).

.include rect.spice
.include pstage.spice
.include drv.spice
.include osc.spice
.include bias.spice
.include pgood.spice
.include dpath.spice

.subckt harvester_core PZP PZN LX1 LX2 VS_PS VS_DRV VS_OSC VS_BIAS VS_PG VS_DP VSS PD DUTY PG
Xrect  PZP PZN VRECT VSS rect
Xps    VRECT LX1 LX2 VS_PS GHS GLS1 GLS2 GDM VSS pstage
Xdrv   CLK EN VS_DRV VRECT VHI GHS GLS1 GLS2 LX2 GDM VSS drv
Xosc   VS_OSC VSS IBO EN DUTY CLK osc
Xbias  VS_BIAS VSS PD PDH IBO IBP VREF RDY bias
Xpg    VS_PG VSS IBP VREF RDY PDH PG OV EN CUT pgood
Xdp    VRECT VS_DP VHI CUT VSS dpath

* Estimated wire loads (routing, not devices): the kit's cparasitic, which follows the corner's
* parasitic-capacitance tolerance. Metal2 at about 0.15 fF/um over the route lengths of a first
* floorplan (core 200 x 250 um beside the timing capacitor); they go when a block is drawn.
Xw_vrect  VRECT VSS cparasitic c=200f   ; rect to pstage, drv and dpath, wide bus ~600 um
Xw_lx1    LX1   VSS cparasitic c=150f   ; HS and LS1 drains to the LX1 pad, wide
Xw_lx2    LX2   VSS cparasitic c=150f   ; LS2 and ZCS to the LX2 pad, wide
Xw_ghs    GHS   VSS cparasitic c=20f    ; drv to HS gate, ~100 um
Xw_gls1   GLS1  VSS cparasitic c=20f    ; drv to LS1 gate, ~100 um
Xw_gls2   GLS2  VSS cparasitic c=20f    ; drv to LS2 gate, ~100 um
Xw_gdm    GDM   VSS cparasitic c=20f    ; drv to the damper's gate, ~100 um
Xw_vhi    VHI   VSS cparasitic c=40f    ; drv to dpath, ~250 um
Xw_clk    CLK   VSS cparasitic c=20f    ; osc to drv, ~150 um
Xw_en     EN    VSS cparasitic c=40f    ; pgood to osc and drv, ~250 um
Xw_cut    CUT   VSS cparasitic c=30f    ; pgood to dpath, ~200 um
Xw_pdh    PDH   VSS cparasitic c=40f    ; bias to pgood, ~250 um
Xw_ibo    IBO   VSS cparasitic c=25f    ; bias to osc, ~150 um
Xw_ibp    IBP   VSS cparasitic c=15f    ; bias to pgood, ~100 um
Xw_vref   VREF  VSS cparasitic c=15f    ; bias to pgood, ~100 um
Xw_rdy    RDY   VSS cparasitic c=15f    ; bias to pgood, ~100 um
.ends harvester_core

.subckt harvester PZP PZN LX1 LX2 VSTOR VSS PD DUTY PG
Xcore PZP PZN LX1 LX2 VSTOR VSTOR VSTOR VSTOR VSTOR VSTOR VSS PD DUTY PG harvester_core
.ends harvester
