# CMC diode out of reach of the substrate tie

The CMC diode XND of haarfa_cmfb (22/2 um, one finger) stands in the NMOS row, whose substrate tie strip lies below the devices. The top 3.4 um of its N+ active lay more than 20 um from that strip, against LU.b (every part of N+ active outside the N-well within 20 um of a substrate tie), in the block and in the top cell (a one-off KLayout run of the rule on every part, outside the project, on the layout of commit 30211a8, 2026-12-27). signoff's DRC passed it: the kit's full deck grows the ties by 20 um and flags only an N+ region that the grown ties do not touch at all, so a region with any part in reach passes whole.

Fix: the layout script places a short ptap1 strip just above the diode's poly bar and joins it to VSS on a track of its own in the channel above the row. The schematic keeps the single finger, so the device is unchanged; the block is 2.6 um taller.
