# Results

<!-- tables: whexa -->
old table
<!-- end of tables: whexa -->

After the table.
