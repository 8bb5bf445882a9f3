# Schematic drawing scripts

Seven leaf schematics (harquen_ota, harquen_quantizer, harquen_dac1, harquen_dac2, harquen_int2,
harquen_dacdrv and harquen_bias) were turned from grids of labelled devices into wired circuits by
these scripts, so the committed `.sch` files were first written by them. Each script takes the labelled
grid as its input and writes the wired sheet, keeping every device's name, model, parameters and
nets. The grids of the first six are in the history at commit 72081eb and the bias grid at commit
de7b2e7, and each script reproduced its schematic as first committed from there, for example:

    git show 72081eb:xschem/harquen_dac1.sch > grid.sch
    python3 xschem/draw/dacs/dac1.py grid.sch xschem/harquen_dac1.sch

    git show de7b2e7:xschem/harquen_bias.sch > grid.sch
    python3 xschem/draw/bias/bias.py grid.sch xschem/harquen_bias.sch

The first three folders were written separately, one a pair of cells, and each has its own small
drawing library (`schlib.py`, `lib.py`, `gen.py` with `route.py`) for the same job. The bias script
reuses `dacs/lib.py`. Later edits go into the schematics in xschem, so a sheet edited since (DAC2's,
whose N keepers were widened) no longer matches what its script writes. The scripts are not part of
the build.

Each redrawn netlist was checked against the grid's: the device lines, sorted, are identical, the
port order is unchanged, and netgen with the kit's setup reports "Circuits match uniquely".
For harquen_bias the 108 sorted device lines are identical and netgen reports "Circuits match
uniquely" with 3 symmetries.
