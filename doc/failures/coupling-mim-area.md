# Coupling capacitor over the kit's largest MIM device

The n coupling capacitor grew by 8 % for the revision that matches the gate restores, from one 73 um square of cmim to one 75.9 um square (8.64 pF), and its rest copy to 76.5 um. The core's DRC then failed rule MIM.g, the largest MIM area of one device, 5625 um2 (75 um square), at both capacitors (signoff/core.toml).

## Fix

XCCN and XCGN3 are each two devices in parallel, 53.7 and 54.1 um square, with the same total area. The extra perimeter adds some 13 fF, 0.15 % of either capacitor, and both copies carry it alike. DRC, LVS, the own rule checks and the layout fault of signoff/core.toml pass with the redrawn core.
