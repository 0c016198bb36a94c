# Ring layout: crossing drops in the band decoder

- The first draw of the band decoder put its pfets and nfets in columns, as in the stage. Its gates take three different band bits, so a pfet's gate drop (met2, down from the top row) and the nfet's below it met at the same x on different nets, and the script's own check stopped the draw.
- Fix: both rows of the decoder keep one pitch with 1.2 um more space, and the pfet row is shifted by 1.48 um so that every pfet drop falls between two nfet drops. The nfets of the V-to-I lie under the middle of the tuning pfet, where no pfet drop comes down.
