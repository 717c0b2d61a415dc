# Written level of a 1 in the model's timing deck

The first timing deck of the model's characterisation wrote row 0 with a 0, read row 15 and wrote row 15 with a 1, and took the written 1 from row 15. At sf_hot it gave a written 1 of 1.68 V, against 1.21 V at ff_hot, although both corners have the kit's fast NMOS and the same supply.

## Cause

The deck starts from ngspice's operating point, in which the control block's registers settle in whatever state the solver finds. At sf_hot that state had WEN, WREN and row 15's WWL high with WBL at the supply, so row 15's node sat at the DC level of an open write device (1.69 V) before the first clock edge. The later write of 1 started from that level and could only leave it there. A real write of 1 over a 0 ends at 1.21 to 1.23 V at the hot corners, because the write device is still in its subthreshold tail when WWL closes.

## Fix

Every cycle of the deck now addresses row 15: a write of 0, a read, a write of 1 and an idle cycle. The write of 0 takes the node from whatever the operating point left to a written 0 (which is also the worst start for that 0), and the write of 1 starts from it. The written 1 is then 0.995 V at tt, 1.214 V at ff_hot and 1.227 V at sf_hot, in line with `stored1_v` of read_access on the whole core.
