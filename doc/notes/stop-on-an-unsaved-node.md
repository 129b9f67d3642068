# Stop on a node that the deck does not save

The decks that hold the ring's wait at a coarse step stop when v(xdut.en_r) reaches a tenth of the supply. In the top and clock decks, which run one transient without a reset before it, ngspice rejected that stop with "v(xdut.en_r): no such node" at every time point, because their .save lines did not name the node. The sweep and startup decks had run, since their reset before each transient makes every node available to a stop.

Fix: every deck with the held wait saves v(xdut.en_r).
