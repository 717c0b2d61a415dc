# Refresh bench rows overwritten before the first clock edge

The refresh bench starts four rows at decayed levels through `.ic`. At tt, row 0 came out of the first cycle holding 1s in both columns.

Cause: the registers power up in a random state. The operating point left CE and WE set and row 0 selected, and the clock starts low, so WEN and WWL of row 0 were high for the first 10 ns and wrote the idle WBL level into the row before any edge. In the product this only means that the contents are undefined at power-up, which a memory allows.

Fix: the refresh bench sets the slave node of the CE register to VDD through `.ic`, a power-on state with the macro deselected, so no write window opens before the first edge. Benches that write every row before reading it need no such start.
