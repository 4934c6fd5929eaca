* core_side: one side of th_core as kit devices, operated as in the IP, for the block benches that
* have th_core as their neighbour (blk_bias: the load on VBP; blk_bootswitch still writes its own,
* design notes R3).
* Sizes are xschem/th_core.sch's; the 1 pF kit MIM on OUT is the ADC (benches/dut.inc's), and W
* carries the kit's n-well diode at the drawn well's size (build/extracted_own/wells.spice, made by
* `make extract` from th_core's GDS with scripts/well_area.py), as the macro's top level hangs it.
* Ports: VDDF its supply (the benches give it its own source), VSS, VBP the current sources' gate,
* PON and GON the phases, VG the held node, OUT the output, W the floating well.
.include $ROOT/build/extracted_own/wells.spice
.subckt core_side VDDF VSS VBP PON GON VG OUT W
xmf   VSS VG OUT W sg13_lv_pmos w=150u l=0.26u ng=30 m=1       $ follower MF
xmr   VSS VG W W sg13_lv_pmos w=25u l=0.26u ng=5 m=1           $ replica MR, drives the well
xmcs  OUT VBP VDDF VDDF sg13_lv_pmos w=72u l=0.4u ng=18 m=1    $ MF's current source MCS
xmrcs W VBP VDDF VDDF sg13_lv_pmos w=12u l=0.4u ng=3 m=1       $ MR's current source MRCS
xspd1 VG PON VDDF VDDF sg13_lv_pmos w=1u l=0.3u ng=1 m=1       $ SPD1: VG to VDD while off
xmwp  W PON VDDF VDDF sg13_lv_pmos w=2u l=0.13u ng=1 m=1       $ MWP: W to VDD while off
xspd2 BP GON VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 m=1       $ SPD2: Cs's bottom plate to VSS
xcs   VG BP cap_cmim w=9.08u l=9.07u m=4                       $ Cs, four units, VG on PLUS
xcwm  W VSS cap_cmim w=8.2u l=8.2u m=1                         $ the well's ballast CWM
xcl   OUT VSS cap_cmim w=25.77u l=25.77u m=1                   $ the ADC's 1 pF
xdw   W VSS ddnwpsub w={well_wp_w} l={well_wp_l}               $ the well's junction
.ends core_side
