# Mirror devices with wider fingers carried less current

Seen at tt while tracing the output stage's 207 uA against a planned 290 uA (schematic). With the same VSG and the same total W/L, a PMOS of 1000/1 um drawn as 50 fingers of 20 um carried 8.1 uA per 10/1 unit, and one drawn as 100 fingers of 10 um carried 11.8 uA, the same as the 10 um fingers of the VBP diode. The kit's PSP model scales with finger width, so a mirror is only a ratio of widths when the fingers are equal.

Fix: every device that copies a bias line uses the finger width of its reference (10 um on VBP, 10 um on VBN, 8 um and 4 um on the cascode lines, 18 um on the sinks, replica and top sources).
