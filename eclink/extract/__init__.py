# Cell extraction

from .runner import ExtractError, check_ports, extract_cells

__all__ = ["ExtractError", "check_ports", "extract_cells"]
