# The Skald row template

All numbers live in `skald/template.py` (nanometres); this page says what they mean.
Figures are for IHP SG13G2 (ihp-sg13g2 0.3.0).

## Row and site
- Row height 5.04 um = 12 tracks of 0.42 um (the kit's Metal1/Metal3 pitch).
  Tracks sit at y = 0.42 k; k = 0 and k = 12 are the rails.
- Site `SkaldSite`, 0.48 x 5.04 um, CLASS CORE, SYMMETRY X Y, defined in our own LEF
  (`lef/skald.lef`). Cell widths are whole sites. The Metal2 pitch (0.48, vertical) equals
  the site width, so every cell's Metal2 pins fall on the global Metal2 tracks.
- This row does not abut sg13g2_stdcell (3.78 um rows on CoreSite): a block uses one or the
  other, and our flow sets its own site and tracks.

## Supplies
- VSS rail: Metal1, 0.44 wide, centred on y = 0. VDD rail: Metal1, 0.44 wide, centred on
  y = 5.04. Rails run the full cell width; half of each lies in the neighbouring row, which
  shares it (odd rows are flipped about x).
- Taps in every cell: a 0.30-high Activ strip under each rail, a contact every site at
  x = 0.24 + 0.48 k. The VSS strip is P+ (pSD 0.44 high, 0.07 past each side edge); the VDD
  strip is N+ inside the NWell. No tap cells are needed; latch-up rules hold in any row.

## Wells and implants
- **NWell starts at the fixed edge y = 2.52 um (mid-row)** and runs to y = 5.43
  (0.24 past the N+ tap), 0.31 past the left and right cell edges. The flipped row above
  shares it. Everything in y < 2.52 is substrate (NMOS), y > 2.52 is NWell (PMOS).
- pSD over the PMOS half: y from 2.52 to 4.86, 0.07 past the side edges.
- NMOS Activ grows up from y = 0.52, PMOS Activ grows down from y = 4.52: the largest
  device is 1.71 um wide on either side (NWell enclosure 0.31 at the fixed edge).

## The Metal2 cage
Around each cell a Metal2 ring of the supplies:
- a 0.40-high bar over each rail (VSS at the bottom, VDD at the top), tied to the rail by a
  Via1 every site;
- a 0.20-wide post centred on each side edge: the lower post is VSS, the upper post is
  VDD, split by a 0.42 gap centred at mid-row (y = 2.52).
Neighbouring cells share bars and posts exactly, so a row is one continuous cage with a
compartment per cell. The cage is part of the VDD/VSS pins in the LEF.

## How pins reach the router through the cage
Signal pins are vertical Metal2 strips on the Metal2 tracks inside the compartment,
never on the cage. The router reaches them from above: Via2 from a Metal3 track (Metal3
is horizontal at 0.42 pitch, on our tracks) down onto the strip. Metal2 inside the cell is
otherwise blocked (OBS), so no wire needs to pass through the cage. Input pins sit on the
first track inside the left edge (x = 0.48) or inside the right edge (x = W - 0.48), and
span tracks 3 to 9 unless the stick file gives a range; an output pin is the Metal2 over
its own Via1.

## Spacing to the cell edge
Drawn shapes keep half the rule spacing from the side edges (Activ 0.12, GatPoly and
Metal1 0.09, Cont 0.09, Via1 0.11) so any two cells abut cleanly; internal Metal2 keeps
0.21 from the cage posts.
