# xschem symbols (pad33, ref8)

![pad33 and ref8 in the xschem GUI (Xvfb), from tests/test_xschem.py](img/xschem_symbols.png)

`xschem/pad33.sym` and `xschem/ref8.sym` are black-box symbols (`type=subcircuit`) of the two
blocks, drawn as the circuits they stand for: pad33 with its primary diode pair PAD -> VDD and
VSS -> PAD, the series resistor to CORE, the secondary diode pair and the rail clamp between the
VDD and VSS rails (the CORE wire hops over the clamp's rail: no connection); ref8 as a ΔVBE/R
current source feeding a mirror bus with an arrow out of each of the eight IOUT pins, on a
20-unit pin pitch (160 x 200 body; it was 160 x 360). Pins are the `.subckt` ports in order (`sim_pinnumber`), netlisted with
`format="@name @pinlist @symname"`:

    .subckt pad33 PAD CORE VDD VSS
    .subckt ref8  VDD VSS IOUT1 .. IOUT8

Each symbol brings in its own netlist with the xschem attribute for foreign netlists,
`spice_sym_def`: xschem does not look for a `.sch` behind the symbol and writes instead
`.include $OLGUARD_VIEWS/<cell>.spice` (path resolved when netlisting) into the netlist, once per
cell. So a user:

1. generates the views: `olguard gen pad33 --preset default --out DIR` and the same for `ref8`;
2. `export OLGUARD_VIEWS=DIR` (absolute or relative to where xschem runs) before starting xschem;
3. starts xschem with `--rcfile xschem/xschemrc` (this repository's): it sets `PDK=ihp-sg13g2`
   itself (the kit's xschemrc takes `$PDK` from the environment, and a machine whose default PDK is
   another kit would otherwise load that kit's models), sources the kit's xschemrc and appends the
   `xschem/` folder to the library path; then places `pad33.sym` / `ref8.sym` (Insert symbol,
   default names x1). `make xschem` does steps 1 to 3 and opens the bench below;
4. adds the kit's model sections in a code block; the views need
   `.lib cornerMOShv.lib mos_tt`, `.lib cornerRES.lib res_typ`, `.lib cornerDIO.lib dio_tt`,
   `.lib cornerHBT.lib hbt_typ` (the kit's `.spiceinit` next to the netlist finds them).

`xschem/tb_olguard.sch` is the example: 3.3 V supply, PAD driven by `VPAD` (DC) with 1 MOhm at
CORE, the eight ref8 outputs held at 1.2 V by sources that act as ammeters; its `.control` prints
`RESULT` lines (CORE and PAD voltage, each branch current in uA, worst |CORE - PAD| over a
0 .. 3.3 V sweep). `tests/test_xschem.py` netlists it headless:

    OLGUARD_VIEWS=DIR xschem -n -s -q -x -r --rcfile xschem/xschemrc -o OUT tb_olguard.sch

(`-x` no X display, `-r` no readline so it runs from a pipe), checks both instance lines against
the views' `.subckt` lines and simulates the netlist in ngspice. If `OLGUARD_VIEWS` is unset,
xschem still exits 0 but writes no `.include` (it prints `has_included_subcircuit: pad33: no
matching .subckt found in spice_sym_def`), and ngspice then stops on an unknown subcircuit.

The same test opens the bench in the GUI under Xvfb (Debian package `xvfb`, which `make setup`
installs where it is missing; the test fails without it), exports the two instances' region as PNG
(`xschem print png FILE 1500 500 -180 -140 770 140`, the picture above) and checks that both
symbols are drawn there. It also netlists with `PDK=sky130A` in the environment and requires the
kit's ihp-sg13g2 models (the xschemrc's job).
