.subckt latch inp inn outp outn done strobe strobeb vdd vss
* INPUT STAGE
* 4 um x 0.3 um a side gives 5 mV sigma for the pair, within the 7 mV latch budget
xmtail1 tail1 strobe vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xminp dip inp tail1 vss sg13_lv_nmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xminn din inn tail1 vss sg13_lv_nmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmprep dip strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpren din strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* REGENERATION
* outputs are held low while dip and din are precharged, and the side whose node falls first rises
xmtail2 tail2 strobeb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmregpp outp outn tail2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmregnp outn outp tail2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmregpn outp outn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmregnn outn outp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmresetp outp dip vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmresetn outn din vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* INTEGRATION DONE
* every latch carries the same NOR on dip and din, so the replica that ends P2 loads its nodes like the slices do
xmdonepa donemid dip vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdonepb done din donemid vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdonena done dip vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmdonenb done din vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends latch
