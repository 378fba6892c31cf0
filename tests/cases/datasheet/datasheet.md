# Datasheet case

Text before.

<!-- results: written by scripts/datasheet_results.py -->
old table
<!-- end of results -->

Text after.
