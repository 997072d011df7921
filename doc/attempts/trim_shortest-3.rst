trim_shortest, attempt 3
========================

Tried: an output stage with a high trip.

Figure: steps collapsed at fast, and precharging its sink node cost 320 uW at fast; reverted.

Run: trim_delay bench, schematic, an earlier run of the same bench whose commit was not recorded.
