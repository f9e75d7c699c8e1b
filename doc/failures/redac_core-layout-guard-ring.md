# DRC errors of the comparator's guard ring and substrate ties

The comparator is surrounded by a ring of substrate ties, drawn as four strips of the kit's ptap1
and tied to the VSS trunk by a wire of its own, and its load resistors lie between strips of ties.
The first draw failed the kit's DRC deck in three places.

1. The four strips overlapped at the corners, and the contacts of a side strip met those of the
   end strips there (CntB.a, CntB.b2, Cnt.b, M1.c1). The side strips now stand between the top and
   bottom strips and only abut them.
2. A strip of ties lay 0.3 um from a load resistor, closer than the pSD spacing and the EXTBlock to
   pSD spacing of 0.31 um (pSD.b, EXTB.c). The strips now repeat every 4 um with a section
   between them, 0.9 um clear of it on either side.
3. The wire of a strip of ties stood 0.27 um from the end of a resistor, and their Metal4 stubs and
   Via3 came too close (M4.b, V3.b). Each strip is now tied 6 um from its end, clear of the joints
   between sections.

The core then passed DRC with no error.
