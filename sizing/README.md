# Sizing tables

The tables in tables/ are read off the SKY130 models (schematic-level device runs, no layout) by sizing/sweep.py, and the comparator, latch and drivers are sized from them. Regenerate them with `make sizing`, which runs `python3 sizing/sweep.py` (about 70 CPU seconds on two workers, run folders in build/sizing/). Never edit the tables by hand.

## gm/ID tables

Each device is swept in VGS at VDS = VDD/2 with W = 1 um, source and bulk on their rail, at tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V, 85 C). Files are named `<device>_L<length>_<corner>.csv`.

| Column | Meaning |
|---|---|
| vgs_v | gate-source voltage, magnitude for the PMOS devices |
| id_ua_per_um | drain current per um of width |
| gm_over_id_per_v | gm/ID |
| ft_ghz | gm / (2 pi Cgg) |
| vth_v | the model's threshold at that bias, magnitude |

The lengths are 0.15 and 0.5 um for nfet_01v8 and pfet_01v8, 0.35 and 0.5 um for pfet_01v8_lvt, and 0.15 um for nfet_01v8_lvt. doc/img/gmid.png plots gm/ID against current density for every device at tt. sweep.py draws it with the PNG writer that the pictures in plots/ share (plots/png.py).

## Inverter and latch

inverter_delay.csv holds the delay of a minimum inverter (nfet_01v8 0.42 um, pfet_01v8 0.84 um, L = 0.15 um) driving four copies of itself, each loaded by four more. latch_tau.csv holds the regeneration time constant of two such inverters cross-coupled, each output also loaded by one inverter, taken from the growth of the imbalance between 10 mV and 100 mV.

## Headline values

These were read from the tables of the run made with the script as committed.

| Device | Corner | ID/W at gm/ID = 10 | ID/W at gm/ID = 15 | fT at gm/ID = 10 |
|---|---|---|---|---|
| nfet_01v8 L 0.15 | tt | 22.4 uA/um | 5.7 uA/um | 48 GHz |
| nfet_01v8 L 0.15 | ss_cold | 27.6 uA/um | 8.9 uA/um | 55 GHz |
| nfet_01v8 L 0.5 | tt | 8.0 uA/um | 2.6 uA/um | 4.7 GHz |
| nfet_01v8_lvt L 0.15 | tt | 30.8 uA/um | 11.4 uA/um | 73 GHz |
| pfet_01v8 L 0.15 | tt | 4.1 uA/um | 0.43 uA/um | 7.2 GHz |
| pfet_01v8 L 0.5 | tt | 2.0 uA/um | 0.44 uA/um | 1.2 GHz |
| pfet_01v8_lvt L 0.35 | tt | 1.6 uA/um | 0.26 uA/um | 2.0 GHz |
| pfet_01v8_lvt L 0.35 | ss_cold | 2.8 uA/um | 0.66 uA/um | 3.2 GHz |
| pfet_01v8_lvt L 0.5 | tt | 1.1 uA/um | 0.17 uA/um | 0.9 GHz |

The gm/ID = 15 column is taken on the strong-inversion side of the curve. pfet_01v8 L 0.15 never reaches gm/ID = 15 at ff_hot, and neither does pfet_01v8_lvt L 0.35.

|VTH| of pfet_01v8_lvt L 0.35 at ss_cold is 0.54 V from the model (0.45 V where it passes 0.1 uA/um). Note that the same device is close to depletion at ff_hot: its model threshold is 0.04 V and it leaks 0.24 uA/um at VGS = 0, so a StrongARM built on it must not rely on the input pair being off at ff_hot.

The minimum inverter's FO4 delay is 73 ps at tt, 112 ps at ss_cold and 55 ps at ff_hot. The latch time constant is 30 ps at tt, 175 ps at ss_cold and 19 ps at ff_hot.
