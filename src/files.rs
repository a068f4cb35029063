use std::path::Path;

use crate::model::{Error, Result};

/// an I/O error with the file it came from
pub fn error(path: &Path, e: std::io::Error) -> Error {
    Error(format!("{}: {e}", path.display()))
}

pub fn read(path: &Path) -> Result<Vec<u8>> {
    std::fs::read(path).map_err(|e| error(path, e))
}

pub fn read_to_string(path: &Path) -> Result<String> {
    std::fs::read_to_string(path).map_err(|e| error(path, e))
}

pub fn write(path: &Path, contents: impl AsRef<[u8]>) -> Result<()> {
    std::fs::write(path, contents).map_err(|e| error(path, e))
}

pub fn create(path: &Path) -> Result<std::fs::File> {
    std::fs::File::create(path).map_err(|e| error(path, e))
}

pub fn create_dir_all(path: &Path) -> Result<()> {
    std::fs::create_dir_all(path).map_err(|e| error(path, e))
}

pub fn remove_dir_all(path: &Path) -> Result<()> {
    std::fs::remove_dir_all(path).map_err(|e| error(path, e))
}

pub fn remove_file(path: &Path) -> Result<()> {
    std::fs::remove_file(path).map_err(|e| error(path, e))
}

/// removes a file that may not be there
pub fn remove_if_present(path: &Path) -> Result<()> {
    match std::fs::remove_file(path) {
        Err(e) if e.kind() != std::io::ErrorKind::NotFound => Err(error(path, e)),
        _ => Ok(()),
    }
}

/// the paths in a folder, sorted
pub fn list(folder: &Path) -> Result<Vec<std::path::PathBuf>> {
    let mut paths = Vec::new();
    for entry in std::fs::read_dir(folder).map_err(|e| error(folder, e))? {
        paths.push(entry.map_err(|e| error(folder, e))?.path());
    }
    paths.sort();
    Ok(paths)
}

pub fn rename(from: &Path, to: &Path) -> Result<()> {
    std::fs::rename(from, to).map_err(|e| Error(format!("cannot rename {} to {}: {e}", from.display(), to.display())))
}

pub fn copy(from: &Path, to: &Path) -> Result<u64> {
    std::fs::copy(from, to).map_err(|e| Error(format!("cannot copy {} to {}: {e}", from.display(), to.display())))
}

/// Writes under a temporary name in the same folder, then renames, so that a reader finds the
/// old file or the whole new one.
pub fn write_whole(path: &Path, contents: impl AsRef<[u8]>) -> Result<()> {
    let name = path.file_name().map(|name| name.to_string_lossy().into_owned()).unwrap_or_default();
    let partial = path.with_file_name(format!(".{name}.{}.partial", std::process::id()));
    write(&partial, contents)?;
    rename(&partial, path)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn errors_name_the_file() {
        let folder = std::env::temp_dir().join(format!("padtab-files-{}", std::process::id()));
        let absent = folder.join("absent.txt");
        assert!(read(&absent).unwrap_err().0.contains("absent.txt"));
        assert!(write(&folder.join("no_folder/x.txt"), "x").unwrap_err().0.contains("no_folder/x.txt"));
        create_dir_all(&folder).unwrap();
        let file = folder.join("file.txt");
        write_whole(&file, "one").unwrap();
        write_whole(&file, "two").unwrap();
        assert_eq!(read_to_string(&file).unwrap(), "two");
        assert_eq!(std::fs::read_dir(&folder).unwrap().count(), 1);
        let err = create_dir_all(&file.join("under")).unwrap_err().0;
        assert!(err.contains("file.txt/under"), "{err}");
        remove_if_present(&absent).unwrap();
        assert!(remove_file(&absent).unwrap_err().0.contains("absent.txt"));
        remove_dir_all(&folder).unwrap();
    }
}
