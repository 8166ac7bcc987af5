Shared start-up file of the training runs
=========================================

The fast corner stopped in its stage 1 training in one sign-off run and passed
in the run before, with the same code. A front-end deck failed at once with
"Unable to find definition of model res_rppd". The training runs two decks at
a time in one folder, and each start rewrote the folder's ``.spiceinit`` in
place, so a deck that started while the other's start-up file was being
written read it empty and loaded none of the kit's compiled models.

The file is now written once and replaced whole, so a reader sees either the
old or the new file. A test checks that a second write leaves the file
untouched.
