# Results

<!-- tables.py: results -->

old table

<!-- tables.py: end -->

Text after the table.
