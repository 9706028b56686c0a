"""List every instance of an OpenDB database with its master.

Run as `openroad -python -exit odb_masters.py DATABASE`. Each instance is one
tab-separated line "instance NAME MASTER", and a last line "end COUNT" shows
that the listing is whole.
"""

import sys

import odb


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: openroad -python -exit odb_masters.py DATABASE")

    database = odb.dbDatabase.create()
    odb.read_db(database, sys.argv[1])
    chip = database.getChip()
    if chip is None or chip.getBlock() is None:
        sys.exit(f"{sys.argv[1]}: the database has no block")

    count = 0
    for inst in chip.getBlock().getInsts():
        print(f"instance\t{inst.getName()}\t{inst.getMaster().getName()}")
        count += 1
    print(f"end\t{count}")


main()
