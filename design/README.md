# Device sizing

We size the slice devices from gm/ID tables of the sg13_lv devices, taken at the three signoff corners, and check the preamplifier with a small ngspice run. `sweep.py` writes the tables and `size.py` reads them.

```
python3 design/sweep.py            # rebuild design/tables (about 1 s)
python3 design/size.py             # first-cut sizes and the threshold budget
python3 design/size.py --netlist   # the same budget from the ip/ netlists
```

`make -C design` runs `size.py`, `make -C design netlist` the netlist mode and `make -C design tables` the sweep. The tables are committed, so the sweep is only rerun when the kit or the sweep changes. Decks and logs go under `build/design/`.

## Corners

| corner | MOS | rppd | cap_cmim | VDD | temperature |
| --- | --- | --- | --- | --- | --- |
| tt | mos_tt | res_typ | cap_typ | 1.20 V | 27 C |
| ss | mos_ss | res_wcs | cap_wcs | 1.08 V | -20 C |
| ff | mos_ff | res_bcs | cap_bcs | 1.32 V | 85 C |

## Tables

`sg13_lv_{nmos,pmos}_{tt,ss,ff}.csv` hold one w=10u ng=1 device with source and bulk tied, for L of 0.13, 0.35, 0.5 and 1.0 um, |VDS| of 0.1, 0.2, 0.3 and 0.6 V and |VGS| from 0 to 1.325 V in 25 mV steps. The PMOS is swept with negative voltages, and the tables store magnitudes.

| column | unit | content |
| --- | --- | --- |
| id_w | uA/um | drain current per width |
| gm_id | 1/V | gm/ID |
| gm_gds | | intrinsic gain |
| cgg_w | fF/um | gate capacitance including both overlaps |
| cgd_w | fF/um | gate-drain capacitance including the overlap |
| ft_ghz | GHz | fug of the PSP model |

`junction.csv` gives the drain junction split into area (fF/um2), STI perimeter and gate edge (fF/um) against reverse bias, normalised to ad, pd and w. `rppd.csv` gives rppd resistance at 40 uA for four widths and six lengths, and `size.py` fits an effective sheet resistance and an end resistance to it, temperature coefficient included.

## What size.py does

- The preamp pair is sized at ff for the requested gm/ID, and the rppd load for the drop at ff. Gain at each corner comes from gm·RL / (1 + gm·RL/(gm/gds)) with VDS estimated from the drop and the input common mode.
- The sized pair is then simulated with an ideal tail at each corner. The same deck drives the gates through Cs from opposite bottom plates, which gives alpha_s with the Miller capacitance included.
- The stored offset at the preamp output is checked at 4 sigma from VT, current factor and load mismatch.
- The latch pair area follows from the VT Pelgrom coefficient alone.
- The budget at ff is printed three times: with alpha_s from cgg alone, with the table Miller term, and with the ngspice result.

In netlist mode the pair, loads, Cs, Cc and the switches on the Cs and Cc nodes are read from `ip/`. The preamp subckt is simulated with `bias.sp`, so bleed sources and speed switching are included. Clock line loads are summed over 15 slices and over the whole macro without its clock generator.

The defaults match the present design: 80 uA tail, gm/ID 19, drop 0.55 V at ff, input and latch common mode 0.7 V (the vcm of the sampler clamps), Cs 150 fF, Cc 50 fF. Every one of them is an option (`size.py --help`).

## Kit notes

- PSP operating-point values sit one level below the kit subcircuit, e.g. `@n.xm1.nsg13_lv_nmos[gm]`. Inside a hierarchy the instance path goes in front: `@n.xp.xmp.nsg13_lv_nmos[ids]`.
- `cgg`, `cgs` and `cgd` of the PSP model are intrinsic only. The overlaps are separate values (`cgsol`, `cgdol`), so the gate load is cgg + cgsol + cgdol. `fug` already includes the overlaps.
- Multi-finger devices show less overlap per um than the ng=1 tables: about 25 % less at ng=4 with 9 um fingers. The tables therefore overestimate the pair gate capacitance by about 20 % and its Miller term by 30 % to 40 %, which is why the ngspice check is used for alpha_s.
- Current density depends on finger width. A 36 um device drawn with ng=1 is outside the 10 um model range and carries nearly twice the current per um of the same width in 9 um fingers. Wide devices must be drawn with fingers of at most 10 um.
- The tables have VSB = 0. A pair whose source sits at 0.3 V to 0.4 V needs a VGS that is 40 mV to 50 mV higher than the table value, so the tail headroom printed by `size.py` is optimistic.
- Junction capacitance comes from `cjdbot`, `cjdsti` and `cjdgat`, which PSP reports per junction. It is scaled by ad, pd and w.
