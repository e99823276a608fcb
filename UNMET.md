# UNMET

Figures measured and not yet met. CI prints this list; no release is cut while it holds a row.

| figure | target | measured | where |
|---|---|---|---|
