# Bottom-plate wiring of the capacitor arrays

The first drawing of caps1 and caps2 wired the bottom plates of the units in metal3, the layer
of the plates themselves. Magic's full rules then reported 53 errors in each array: rule
capm.11 keeps every metal3 edge 1.34 um from any capm shape, also where the metal3 belongs to
the same plate's net. The KLayout deck did not flag these shapes.

The bottom plates are now wired in metal2, through one via2 in each plate's right margin, and
the only metal3 left outside the plates is the bridges between dummies and the port bars. Every
active unit keeps the same two stubs (metal4 up from the top plate, via2 and metal2 down from
the bottom plate), so the routing stays equal for every unit. Both arrays pass DRC in both
decks and read a ratio of 7.96 to 7.99 against 8.
