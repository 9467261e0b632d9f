# Yosys mapping

from .mapping import (GATES, MappingError, MappingResult, Realisation, map_all, map_design,
                      models_text, prove, read_library, realise, search, techmap_text)

__all__ = [
    "GATES", "MappingError", "MappingResult", "Realisation",
    "read_library", "realise", "search", "techmap_text", "models_text",
    "prove", "map_design", "map_all",
]
