# Read margin: REF missed two of nBL's edges

## Symptom

read_access at tt (schematic, first-cut read path) read 57.8 mV between nBL and REF just before SAE
rose in the '1' read, from its waveforms, against 100 mV sampled. Its own figure, one_margin_mv,
was 43.0 mV, taken 50 ps into the sense amplifier's kick. The row asks for 75 mV at the instant SAE
crosses 10 % of VDD.

## Cause

Two edges reached nBL and REF differently.

| edge | nBL | REF | lost |
|---|---|---|---|
| PCH_B rises | +41 mV | +57 mV | 16 mV |
| RWL0 rises | -24 mV | 0 | 24 mV |

When PCH_B rises, the 16 VREF samplers push their channel charge and overlap charge into VREF,
which has nothing but the 500 ohm source to hold it, and each REF keeps the level it sees when its
sampler turns off. nBL's precharge device pushes the same charge into a stiff VDD. When the
selected RWL rises, the read port's empty RD node shares charge with nBL and the RWL gate overlap
kicks it down, and REF had no read port that moved.

## Fix

Every precharge block carries a 32 um2 share of VREF decoupling (two nfet_01v8 of W = 4.0,
L = 4.0 with the gate on VREF, about 4 pF over the macro). A replica row driver, selected for good
and kept from writing, drives a dummy RWL line (RWLR) across the 16 columns. Each REF dummy has one
read stack on RWLR, beside 15 off ports, so REF still carries 16 read ports as nBL does. Its lower
device is driven by PCH_B inverted, so it empties RD while precharge is on and is off before RWLR
rises. A stack with its lower device tied off would keep RD charged from the last read and copy only
the overlap kick.

read_access now prints read_margin_mv at the instant SAE crosses 10 % of VDD, after a read of
another row, and vref_bump_mv, the peak of VREF over the PCH_B edge. read_slow does the same in
SLOW at vdd_slow. With the final sense amplifier (schematic, one run a corner):

| corner | read_margin_mv, FAST | vref_bump_mv, FAST | read_margin_mv, SLOW |
|---|---|---|---|
| tt | 109.3 | 2.6 | 109.0 |
| ss_cold | 108.2 | 1.5 | no figure (controller) |
| ff_hot | 111.9 | 4.1 | 110.5 |
| sf_cold | 104.9 | 1.3 | no figure (controller) |
| fs_hot | 109.4 | 3.0 | 106.5 |

At ss_cold and sf_cold the transistor controller gives no SLOW cycle at 1.40 V, so read_slow
measures nothing there (see the note on the controller in SLOW at 1.40 V).
