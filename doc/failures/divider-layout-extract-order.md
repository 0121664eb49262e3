# Divider extraction refused on a clean build

The first `make layout` after `extracted = "build/pex/divider.spice"` was added to `signoff/divider.toml` stopped at `signoff extract signoff/divider.toml` with "extracted of divider: there is no file build/pex/divider.spice". The extraction checks the file that the configuration names as the cell's own extraction, and that file is made from the extraction's output by `layout/edge_caps.py`, so it can never exist first.

The divider's own configuration now carries no `extracted` key, as `signoff/error_amp.toml` does for the amplifier. Its row is judged on Magic's extraction, and the regulator's configuration simulates the extraction with the edge capacitance added.
