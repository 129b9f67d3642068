# Stack order of the delay cell

The first cell put the feed and latch pair at the rail and the input device next to the output, as in the plan's list of the stacks. At code 8, typical, with reltol 1e-4 (default abstol and chgtol), its periods ran from 4.1 to 5.0 us with several stages switching in the same instant. A cell with the input devices at the rails and the feed and latch pair next to the output gave 6.67 to 6.71 us in the same run.

Suspected cause: with the input device off, the node between it and the feed charges to the rail through the feed. When the input turns on, that charge is shared onto the output at once, so the next ramp starts part way up, by an amount that depends on how long the stage rested. With the inputs at the rails, the inner node sits on the far side of an off feed and its charge goes to the rail.

The cell keeps the input devices at the rails. The comparison was made before the tolerances in the note on simulator tolerances were found, so the first cell has not been rerun with them and the cause above is not proven.
