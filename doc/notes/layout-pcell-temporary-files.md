# Layout scripts: two drawings started together broke each other

Cause: the kit's PCell library preprocesses its device modules into files of fixed names in the temporary folder, loads them and deletes them. Two layout scripts that started within a second of each other (two hand runs of `make gds` in separate clones) deleted each other's files, and one stopped with "No such file or directory: '/tmp/via_stack_code_pre.py'".

Fix: `layout/kit.py` gives each process a temporary folder of its own before it loads the library, and removes it at exit.

Run: three clones of the project running `make gds` at the same moment.
