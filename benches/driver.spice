* ---------------------------------------------------------------------------
* driver.spice : the lane between its source and its EAM load
* ---------------------------------------------------------------------------
.include ../spice/blodrive.spice
.include fixture.spice
