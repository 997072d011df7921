trim_shortest, attempt 1
========================

Tried: transmission gates on the top plates with a three-stage restore.

Figure: about 240 ps at typical.

Run: trim_delay bench, schematic, an earlier run of the same bench whose commit was not recorded.
