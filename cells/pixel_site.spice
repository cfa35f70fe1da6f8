* pixel_site: one 50 x 50 um pitch of the sensor array, as drawn by layout/tile.py.
* The pixel (sense plate's Cs, reset switch, coupling-plate driver) and its power-gated follower,
* which sits under the same plate. sns is the sense plate; col is the follower's output on the column
* line; fb is the follower's inverting input, a bus of its own, tied to col outside the site.
* The pixel and follower subcircuits are the xschem netlists build/cells/pixel.spice and
* build/cells/follower.spice (`make netlists`), read beside this file by signoff/tile.toml.
.subckt pixel_site sns col fb vbp rst cplb selb VDDA VSS
xpx sns rst cplb VDDA VSS pixel
xfo sns fb col vbp selb VDDA VSS follower
.ends pixel_site
