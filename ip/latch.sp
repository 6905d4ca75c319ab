.subckt latch inp inn outp outn done strobe strobeb vdd vss
* INPUT STAGE
* 6 um x 0.3 um a side, about 4 mV sigma, keeps the load on Cc and the preamp output small
xmtail1 tail1 strobe vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xminp dip inp tail1 vss sg13_lv_nmos w=6u l=0.3u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xminn din inn tail1 vss sg13_lv_nmos w=6u l=0.3u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmprep dip strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpren din strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* REGENERATION
* outputs are held low while dip and din are precharged, and the side whose node falls first rises
* The pull-downs driven by dip and din must outlast the cross-coupled PMOS until the input stage has
* integrated, or the outputs leave ground after a few tens of mV of fall and the stage's own
* mismatch decides. Hence 6 um x 0.5 um there, also for Pelgrom.
xmtail2 tail2 strobeb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmregpp outp outn tail2 vdd sg13_lv_pmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmregnp outn outp tail2 vdd sg13_lv_pmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmregpn outp outn vss vss sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmregnn outn outp vss vss sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmresetp outp dip vss vss sg13_lv_nmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmresetn outn din vss vss sg13_lv_nmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* INTEGRATION DONE
* every latch carries the same NOR on dip and din, so the replica that ends P2 loads its nodes like the slices do
* Two PMOS stacks in parallel, with their gate order swapped, give dip and din the same load. A single
* stack put one of them at VDD and the other beside the output, and that difference moved the threshold.
xmdonepa donemida dip vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdonepb done din donemida vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdonepc donemidb din vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdonepd done dip donemidb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdonena done dip vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmdonenb done din vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends latch
