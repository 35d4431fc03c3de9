# Design notes

Each entry records a design failure met while building aarampcolumn, its cause and its fix.
