"""Write a copy of an OpenDB database with one instance changed.

Run as `openroad -python -exit edit_odb.py IN OUT ACTION INSTANCE [MASTER]`,
where ACTION is swap (give INSTANCE the master MASTER), remove or add (a new
unplaced INSTANCE of MASTER). The tests make their broken netlists with it.
"""

import sys

import odb


def main():
    source, target, action, name, *rest = sys.argv[1:]
    database = odb.dbDatabase.create()
    odb.read_db(database, source)
    block = database.getChip().getBlock()

    if action == "swap":
        master = database.findMaster(rest[0])
        if master is None or not block.findInst(name).swapMaster(master):
            sys.exit(f"cannot give {name} the master {rest[0]}")
    elif action == "remove":
        odb.dbInst.destroy(block.findInst(name))
    elif action == "add":
        if odb.dbInst.create(block, database.findMaster(rest[0]), name) is None:
            sys.exit(f"cannot add {name}")
    else:
        sys.exit(f"unknown action {action}")

    if not odb.write_db(database, target):
        sys.exit(f"cannot write {target}")


main()
