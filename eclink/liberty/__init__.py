# Liberty reading, writing and tables

from .errors import LibertyError, TableRangeError
from .model import (Attribute, Comment, Group, Node, format_number,
                    parse_number_list, quote, unquote)
from .reader import parse_file, parse_text
from .table import Table, table_from_group
from .writer import write_file, write_text

__all__ = [
    "LibertyError", "TableRangeError",
    "Node", "Group", "Attribute", "Comment",
    "quote", "unquote", "format_number", "parse_number_list",
    "parse_text", "parse_file", "write_text", "write_file",
    "Table", "table_from_group",
]
