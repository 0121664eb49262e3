# Divider extraction refused on a clean build

The first `make layout` after `extracted = "build/pex/divider.spice"` was added to `signoff/divider.toml` stopped at `signoff extract signoff/divider.toml` with "extracted of divider: there is no file build/pex/divider.spice". The extraction checks the file that the configuration names as the cell's own extraction, and that file is made from the extraction's output by `layout/edge_caps.py`, so it can never exist first. The amplifier avoids this because `signoff/error_amp.toml` carries no `extracted` key.

The path is now a [vars] entry (`pex`), and the Makefile extracts with `-D pex=`, which leaves the key empty for that one command. `signoff run signoff/divider.toml` still signs off the file with the edge capacitance.
