# Jinja2 templates of the decks, netlists and Magic scripts

# Nothing of the package is imported here, since the tables, netlist and layout writers all
# render from it
import jinja2

templates = jinja2.Environment(loader=jinja2.PackageLoader("walkchargesizer", "templates"),
                               undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                               trim_blocks=True, lstrip_blocks=True)
