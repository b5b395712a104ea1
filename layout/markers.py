"""Prints the marker count of a KLayout report database, by rule."""
import collections
import sys

import klayout.rdb as rdb

report = rdb.ReportDatabase()
report.load(sys.argv[1])
counts = collections.Counter(report.category_by_id(item.category_id()).name() for item in report.each_item())
for rule, count in counts.most_common():
    print("  %-12s %d" % (rule, count))
print("kit DRC markers (density excluded): %d" % sum(counts.values()))
sys.exit(1 if counts else 0)
