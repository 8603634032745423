# rawhide-bond

rawhide-bond is a die-to-die PHY slice for chiplets on a silicon interposer: 16 data lanes and one
spare, each 2 Gb/s differential NRZ, with one 1 GHz half-rate forwarded clock, in 1.2 V IHP SG13G2
CMOS. Every analog and mixed-signal block is a hand-written ngspice subcircuit on the kit's own
devices (sg13_lv MOS, rppd, cap_cmim). This release holds one data lane and its clock path as
first-cut transistors at the typical corner. The logic, the lane model and the driver layout are
not built yet (see Open items).

## Block diagram

```
logic 8b @ 250 MHz -> [ser8] -> [txdrv] -> pad -> 3 mm channel -> pad -> [rxfe] -> [slicer] x2 -> [demux] -> 8b -> logic
                        ^ ck1g, ck500, ck250                                        ^ clke  ^ clko
                     [txclk] <- local 1 GHz clock, por                      [deskew] (two chains, one 7-bit code)
                                                                                ^ ckp, ckn
10101010 -> [ser8] -> [txdrv] -> pad -> 3 mm channel -> pad -> [clkrx] -> 17 deskew lines
```

| Cell | File | Function |
|---|---|---|
| txclk | cells/txclk.spice | Divides the local 1 GHz clock to 500, 250 and 125 MHz, reset by por |
| ser8 | cells/ser8.spice | 8:1 TSPC serialiser, d0 sent first, 2:1 half-rate mux on ck1g |
| txdrv | cells/txdrv.spice | Current-steering driver, CML predriver, 2 x 50 ohm rppd termination, CMFB OTA, reference |
| rxfe | cells/rxfe.spice | 100 ohm rppd termination, level shift, preamp |
| slicer | cells/slicer.spice | StrongARM slicer with SR latch |
| demux | cells/demux.spice | 1:4 of each slicer, 8 bits at 250 MHz, own divider |
| clkrx | cells/clkrx.spice | Clock receiver with two matched CML-to-CMOS outputs for 17 lanes |
| deskew | cells/deskew.spice | Two matched switched-capacitor delay chains, 128 codes |

The channel (benches/lib/channel.spice) is a bench model of the 3 mm interposer pair, not IP.

## Set-up

The project needs the `signoff` command, ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, GNU
make and Python 3 with numpy, scipy, matplotlib and pytest (`.ci/run` installs the Python
packages).

Run the whole transistor lane at the typical corner:

```
make lane
```

Run the tests and the sign-off of every configuration in `signoff/`:

```
make check
```

`make check` prints the open items, runs `python3 -m pytest -q tests`, then `signoff run` on each
configuration. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that
everything that failed is on the open list in `signoff/pending`, which is the state of this
release.

To run one bench at one corner while you work, use `make bench-NAME CORNER=ss_hot` (for example
`make bench-driver_ac`), which runs `signoff sim signoff/phy.toml NAME --corner CORNER`.

## Results
