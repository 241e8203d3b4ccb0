"""Sizing of the project's blocks from their specification files and the gm/ID tables."""

from duibias.sizing.common import ROOT, DeviceView, SpecError

DEFAULT_SPEC = ROOT / "specs" / "bias.toml"

__all__ = ["ROOT", "DEFAULT_SPEC", "DeviceView", "SpecError"]
