# Error amplifier layout

`layout/error_amp.tcl` draws the amplifier as two rows of single-finger devices from the kit's
generators, PMOS above and NMOS below, with a routing channel between them. Every net other
than the rails has one horizontal metal3 track in the channel. PMOS terminals drop to it in
metal2 and NMOS terminals rise to it in metal4, so drops from the two rows never meet. PMOS
sources on VIN and NMOS sources on VSS run straight to the rails, which sit on the tap strips
at the outer edges of the rows. The MIM (XCCAL) is drawn by the kit's cap_mim_m3_1 generator
to the right of the channel, where the cal_out and vss tracks end on its plates.

The table at the top of the script holds each device's W, L, unit count and nets, as in
`spice/error_amp.spice`. A new W or L is a one-line edit there, and a new unit count also
changes the row lists below the table. LVS merges
the units of a device back into one. The script stops with an error if a row places a
different number of units than the table gives, or puts a device in a row whose well is not
its body.

## Matching

| group | order, one letter a unit |
| --- | --- |
| input pair XMI1 (A), XMI2 (B), 10/2 units | D A B B A D, D a dummy with every terminal on tail |
| folding sources XMFA (A), XMFB (B) with XMP0 (P), 2/8 units | P A B B A P |
| adaptive mirrors XMSFA (A), XMSFB (B) with XMSP (P), 8/4 units | P A B P P B A P |
| adaptive sinks XMST (T), XMSF (F) with XMSD (D), 4/1 units | D F D F T D F D F T T F D F D T F D F D |

The input pair sits in its own deep n-well. Its p-well is the pair's body and is tied to tail
by a tap strip above the devices. The n-well ring over the deep n-well's edge is tied to VIN.

## Results

Phase margin of the calibration follower (bench `amp_follower`, limit 45 deg), from one
`signoff run signoff/error_amp.toml -j 2` (extracted) and `signoff sim --schematic` runs:

| corner | schematic | extracted | unity gain, extracted |
| --- | --- | --- | --- |
| tt | 58.8 deg | 53.0 deg | 1.75 MHz |
| slow | 59.7 deg | 53.5 deg | 1.87 MHz |
| fast | 57.4 deg | 51.7 deg | 1.66 MHz |

DRC is clean in both decks, LVS matches 42 devices and 15 ports, and the planted fault (the
pair drawn without its deep n-well) is refused by LVS because tail and vss are shorted
through the substrate. The whole configuration runs in about 11 s. The extracted netlist
carries 932 fF of wiring capacitance, and the cell's area is 17,700 um2.

Outside the corners, the extracted follower keeps 51.7 deg at fast with VIN at 2.3 V,
56.3 deg at slow with VIN at 5.5 V, 57.0 deg at slow and 85 C and 50.4 deg at fast and -20 C
(`signoff sim ... --at`).

## The bench

The follower loop is closed from cal_out to inn through 1 GH and broken for AC by 1 F at inn.
The pass device is off, so the gate node carries only its 5 pF to VIN and sense is left on
its own diode. The comparator's input is 0.1 pF on cal_out. We model the DAC at mid-scale
with its 13-unit reference diode on dac_ref and its 31 units split evenly into two sinks,
each behind one closed steering switch as in the DAC. With the sinks' drains straight on the
folding nodes the schematic read 55.2 deg at tt instead of 58.9 deg, a loss that the real
DAC does not cause. The margin is the
worst over every 0 dB crossing, and no margin is printed unless the loop gain is above 20 dB
with a phase near zero at 1 Hz and cal_out follows inp to within 100 mV.

## Failures met

- LVS failed on the first run because the table gave XMB0 its source on ib_amp. The table
  row was corrected.
- LVS twice reported devices at other sizes than the schematic, whose sizes had moved while
  the layout was drawn (XMSD 32/1, XMSZ 24/4, then XMST 16/1, XMSF 32/1 and XMDR2 1.6/1). The
  table follows the schematic, and the adaptive sink group grew to 20 units.
- Magic's latch-up rules (LU.2, LU.3) failed on 16 um tall units, whose far diffusion edge was
  more than 15 um from the row's tap. No unit is now taller than 10 um, so the 16 um devices
  are two units each and XMSZ is three.
- The first extracted margin was 51.6 deg at tt, with every track drawn out to a common
  label column. Tracks now end at their last pin (54.9 deg).
- With the DAC load made realistic the extracted margin fell to 49.5 deg at fast. Removing
  the wiring capacitance of one net at a time showed the loss spread over fold_a, fold_b, xa,
  xb, yb, nmid and pmid. Narrower tracks at a wider pitch, the folding sources, their
  cascodes and the adaptive mirror side by side above the pair, and tracks ordered so that a
  net runs next to the row holding most of its pins brought it to 51.6 deg. Most of the remaining 6 deg against the
  schematic is channel wiring, and tail carries about 64 fF of p-well to deep n-well junction.
