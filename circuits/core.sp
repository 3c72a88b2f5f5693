* core: both branches' drivers and output pairs with their gate clamps, drawn as one cell

.include drv.sp
.include pa_stage.sp

* Each pair has its own supply and ground ports, joined at the top level, so a bench can read
* each channel's current on the extracted cell. The NMOS bodies stay on VSS with the substrate.
.subckt core IN1 IN2 EN PARK1 PARK2 CLAMPP D1 D2 VDDPA1 VSSPA1 VDDPA2 VSSPA2
+ VDD VDDN1 VSSP1 VDDN2 VSSP2 VSS

* leading branch
Xdrv1 IN1 EN PARK1 GP1 GN1 VDD VDDN1 VSSP1 VSS drv
Xpa1 GP1 GN1 D1 VDDPA1 VSSPA1 VSS pa_stage

* lagging branch
Xdrv2 IN2 EN PARK2 GP2 GN2 VDD VDDN2 VSSP2 VSS drv
Xpa2 GP2 GN2 D2 VDDPA2 VSSPA2 VSS pa_stage

* gate clamps
* EN low holds GP at the pair's supply, CLAMPP high holds GN at ground, so both devices of
* a pair stay off while its driver is unpowered.
XGPC1 GP1 EN VDDPA1 VDDPA1 sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ holds the unpowered GP node, no edge to fight
XGPC2 GP2 EN VDDPA2 VDDPA2 sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XGNC1 GN1 CLAMPP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGNC2 GN2 CLAMPP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends core
