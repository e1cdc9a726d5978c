"""Layout primitives"""

from itsal.layout.draw import Drawer, LAYERS

__all__ = ["Drawer", "LAYERS"]
