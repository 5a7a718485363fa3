* ---------------------------------------------------------------------------
* blodrive.spice : one driver lane, input stage, core, buffer and coils
* ---------------------------------------------------------------------------
.include core.spice
.include coil.spice
.include lane.spice
