# Unmet figures

One row a figure the library does not yet meet. CI prints this list; no release is cut while it holds a row.

| figure | target | measured | where it comes from |
| --- | --- | --- | --- |
