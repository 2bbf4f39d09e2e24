# views of each cell, rebuilt by Magic
views:
