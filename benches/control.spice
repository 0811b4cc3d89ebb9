* Control lines that every deck runs first, included inside its .control block

* SIMULATOR SETTINGS
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* CHANNEL PATH
* Where operating_point.spice finds INT and VG. A deck that places the blocks at
* the top sets channel to "" after this include.
set channel = "xch."
