# Layout-rule cases

Each `.txt` file is one small layout for `layout/rules.py`, typed in um.
`tests/test_rules.py` writes it as a GDS in a temporary folder, runs the
script on it and compares what is printed. No GDS is kept here. The `.spice`
files are netlists that some cases hand to `--netlist`.

## 1 Words

A line holds one word and its values, and `#` starts a comment. The words are
listed below.

| Word | Values | Meaning |
|---|---|---|
| rect | LAYER/DATATYPE X1 Y1 X2 Y2 | a rectangle in the current cell |
| cell | NAME | later rectangles go into this cell (the first cell is `top`) |
| place | NAME X Y | an instance of cell NAME in the current cell |
| run | NAME | the top cell named on the command line, `top` by default |
| netlist | FILE | a netlist in this folder, passed with `--netlist` |
| expect | FIGURE VALUE [TOLERANCE] | a printed figure and its known answer |
| absent | FIGURE | a figure that must not be printed |
| says | COUNT TEXT | the number of output lines that contain TEXT |
| fails | TEXT | the script must exit non-zero with TEXT on its error output |
| miss | REASON | a known miss, run as an expected failure |

## 2 Layers

The cases use the SG13G2 drawing layers in the table below. They are typed
here on purpose, since the script reads its own from the kit's layer table.

| Layer | GDS |
|---|---|
| Activ | 1/0 |
| Cont | 6/0 |
| nSD:block | 7/21 |
| Metal1 | 8/0 |
| Metal2 | 10/0 |
| pSD | 14/0 |
| IND | 27/0 |
| Metal3 | 30/0 |
| NWell | 31/0 |
| MIM | 36/0 |
| PWell:block | 46/21 |
| Metal4 | 50/0 |
| DigiSub | 60/0 |
| Metal5 | 67/0 |
| TopMetal1 | 126/0 |
| TopMetal2 | 134/0 |
