# Test cases

You put test inputs that this project writes itself here, such as small design points and decks that a test reads. The comparator tests so far build their cases in temporary folders from the committed design point, so this folder holds no case yet.
